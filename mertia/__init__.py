"""Measurement code for the MERTIA benches."""
