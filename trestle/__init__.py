"""Measurement and model code of trestle-if."""
