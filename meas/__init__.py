"""Measurements on simulation results of the fracn synthesizer."""
