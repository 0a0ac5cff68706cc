"""Measurement readers."""
