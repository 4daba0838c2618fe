"""Checks of drawn slices."""
