"""splab130: graded SKY130 layout labs on pass-transistor and GDI logic."""
__version__ = "0.1.0"
