"""Model of the locked shaper corner."""
