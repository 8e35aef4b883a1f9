"""Proof of the paper's filter equations on the ideal FDCCII matrix."""
