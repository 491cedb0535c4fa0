"""Sizing of a poly-phase-filter temperature-sensor front end on SKY130."""

__version__ = "0.1.0"
