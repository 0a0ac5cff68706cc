"""Cells of the column."""

from . import zs_array, zs_cell, zs_column, zs_sense

# Keep build order: a cell comes after the cells it places
CELLS = (zs_cell, zs_array, zs_sense, zs_column)
