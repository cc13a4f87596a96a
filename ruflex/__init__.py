"""Measurements on the waveforms and sweeps that the Ruflex benches write."""
