"""hopbridge measurement and model code."""
