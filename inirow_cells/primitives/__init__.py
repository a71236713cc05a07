"""Layout primitives, one a file; each is drawn and netlisted from one design object."""
