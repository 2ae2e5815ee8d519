"""Riofil measurement and stimulus code."""
