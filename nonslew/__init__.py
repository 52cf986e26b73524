"""Measurement code of the nonslew benches."""
