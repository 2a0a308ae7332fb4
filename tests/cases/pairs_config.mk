export DESIGN_NAME = pairs
export PLATFORM = ihp-sg13g2
export OR_SEED = 11
