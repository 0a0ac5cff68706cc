"""Khurel: sizes a zero-sensitive SRAM column on SKY130 and proves each size by drawing, extracting and
re-simulating it (Khurel: architecture, section 1)."""

__version__ = "0.1.0"
