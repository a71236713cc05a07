"""The project's own checks (those that signoff does not make)."""
