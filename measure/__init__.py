"""Waveform and loop measurements for the Nukline benches."""
