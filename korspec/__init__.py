"""korspec bench and measurement code."""
