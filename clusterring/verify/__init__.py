"""The kit's DRC and LVS over library layouts, and damaged copies for negative tests."""
