"""Measurements and run scripts for the Ragsum modulator."""
