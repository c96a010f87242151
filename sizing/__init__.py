"""megro sizing study."""
