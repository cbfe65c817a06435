"""Measurements on Ishwake simulation results."""
