"""Measurement code for the OKEBA baseband amplifier testbenches."""
