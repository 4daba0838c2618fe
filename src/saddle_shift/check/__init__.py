"""Checks of the drawn slices, and of the rule table against the kit."""
