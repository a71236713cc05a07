"""Simulation decks that the project renders and runs."""
