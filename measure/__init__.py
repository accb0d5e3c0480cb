"""Measurements on simulated waveforms: spectra, sine fits, runs and peaks."""
