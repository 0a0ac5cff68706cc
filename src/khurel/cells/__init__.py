"""Cells of the column."""

from . import mim_load, zs_array, zs_cell, zs_column, zs_sense, zs_wdrv

# Keep build order: a cell comes after the cells it places
CELLS = (zs_cell, zs_array, zs_sense, zs_wdrv, mim_load, zs_column)
