"""Ocsel: a SKY130 standard-cell library for LSDL and static arithmetic."""
__version__ = "0.1.0"
