"""SKY130 analog layout primitives."""

__version__ = "0.1.0"
