"""COUPE measurement and plot scripts."""
