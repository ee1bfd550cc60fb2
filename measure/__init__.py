"""Figure extraction for the SPELF benches."""
