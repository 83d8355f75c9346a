"""Rules and row template: the only place rule values and row geometry come from."""
