"""Matched layout primitives for the SKY130 1.8 V devices."""

__version__ = "0.1.0"
