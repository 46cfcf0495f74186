"""Measurements on cowrie testbench waveforms and decoder codes."""
