"""hazewatch: regression bench for SG13G2 cell timing."""
