"""Measurements of paddock-bias."""
