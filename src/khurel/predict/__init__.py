"""Predictions from the device tables."""
