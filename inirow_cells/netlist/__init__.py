"""Schematics rendered from the same design objects that the layout drawers use."""
