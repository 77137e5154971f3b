"""Measurement and bench code for the Horvek delay-locked loop."""
