"""Measurement code of the column readout channel."""
