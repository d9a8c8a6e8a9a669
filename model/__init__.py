"""Mikab error model and trim procedure."""
