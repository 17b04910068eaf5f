"""Measurement, trim and bench helpers for the Rowtick channel."""
