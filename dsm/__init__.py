"""Self-calibrating delta-sigma modulator tools."""
