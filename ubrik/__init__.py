"""UBRIK: hardened infrastructure cells for IHP SG13G2 rows."""
