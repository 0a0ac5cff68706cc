"""Cells of the column."""

from . import zs_array, zs_cell

# Keep build order: a cell comes after the cells it places
CELLS = (zs_cell, zs_array)
