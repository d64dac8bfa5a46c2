"""Measurement code of the linphaseshaper benches."""
