"""Measurement code of majorband-mixer: raw files, tones, gain, IIP3 and S11."""
