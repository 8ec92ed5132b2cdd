"""Measurement code for the Dayring benches."""
