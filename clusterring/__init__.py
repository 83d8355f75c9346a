"""clusterring: a cell library and test chip for IHP SG13G2."""
