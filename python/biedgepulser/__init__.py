"""Measurements and OOK spectrum of the biedgepulser pulse generator."""

from . import measure, spectrum, waveform

__all__ = ["measure", "spectrum", "waveform"]
