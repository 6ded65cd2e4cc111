"""Measurement and bench scripts for the nunloop phase-locked clock oscillator."""
