"""Sizing tool for inverter-based Gm-C circuits on the SKY130 1.8 V devices."""

__version__ = "0.1.0"
