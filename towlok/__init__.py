"""Towlok clock generator: measurement and loop code."""
