"""Studies run outside CI, each writing its report."""
