"""Guard-ringed IHP SG13G2 cells with output prediction logic."""
