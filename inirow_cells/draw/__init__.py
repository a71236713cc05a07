"""Drawing layer on klayout.db: a canvas, contacts and vias, MOS rows and pin labels."""
