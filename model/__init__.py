"""Sampled z-domain model of the bang-bang PLL and its parameter sets."""
