"""Measurements and model of the bandtrim-clock IP."""
