"""Dewsar channel: measurements, array simulation and model."""
