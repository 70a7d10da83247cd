"""Measurements and command benches of the LUCAI oscillator."""
