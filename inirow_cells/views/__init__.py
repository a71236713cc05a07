"""Pictures of the cells for the documents."""
