"""Viecol measurement, model and trim code."""
