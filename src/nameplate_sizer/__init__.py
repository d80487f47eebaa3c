"""Specification rows to a sized, laid-out SKY130 analog cell."""

__version__ = "0.1.0"
