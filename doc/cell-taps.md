# Taps of zs_cell

zs_cell carries its own well and substrate taps. A p-tap row lies under the VSS rail at the bottom of the
cell and an n-tap row under the VDD rail at the top. Each is a full tap row with a licon and an mcon every
0.51 um that tie it to its rail, so the cell alone passes Magic's full rules (`signoff help drawn`), which is
how signoff checks it. Both rows are drawn by the cell's layout proc (src/khurel/layout/zs_cell.tcl).

A separate tap cell was the other choice. It would need its own DRC context in signoff and a rule for its
pitch in the array. It can still replace the in-cell taps once the column is laid out whole, if the cell area
study (`Khurel: architecture`, section 9, step 12) finds the space worth it.

## Rows in zs_array

The abutment box of zs_cell runs from the centre line of the p-tap row to the centre line of the n-tap row.
zs_array mirrors every second row in y and places the rows at that pitch, so neighbouring rows draw the same
tap row and rail on top of each other and share them. Rows 0 and 1 share a VDD rail and its n-tap row, rows
1 and 2 a VSS rail and its p-tap row, and so on up the array. Vertical VDD and VSS straps in metal2 at the
side of the array join every rail, so the array has one VDD net and one VSS net. Without the straps, each VDD
rail of a mirrored stack would be a net of its own and the VSS rails would be joined only through the
substrate.

If you place the cell in an array of your own, share the tap rows in the same way. Rows stacked by
translation fail Magic's full rules at every seam, because the p-tap lies 0.10 um from the next row's n-well
where diff/tap.11 needs 0.13 um. Mirrored rows that abut at the drawn edge put the facing p-taps 0.20 um
apart, where diff/tap.3 needs 0.27 um. These two failures are why the rows share tap rows
(`Design review of the plan`, later finding T1).

## Area

The figures below were printed by the layout stage (`make layout`) of col16 and col32 on commit 75df3bf,
except the bounding box, which is signoff's own figure from its run on commit 7f05de7. Both configurations
draw the same sized cell.

| figure | col16 | col32 |
|---|---|---|
| zs_cell box, between the centre lines of its tap rows | 3.115 x 4.550 um = 14.17 um2 | the same |
| zs_cell bounding box, the lone cell with both full tap rows (zs_cell.area_um2) | 16.03 um2 | 16.03 um2 |
| zs_array | 4.415 x 72.800 um = 321.41 um2 (16 rows) | 4.415 x 145.600 um = 642.82 um2 (32 rows) |
| zs_array, a row | 20.09 um2 | 20.09 um2 |

The row pitch of zs_array is the height of the cell's box (4.550 um), because neighbouring rows share their
tap rows. The array is wider than the cell, because the metal2 VDD and VSS straps run in a column of their own
at the side of the cells. That column adds 1.300 um to the cell's 3.115 um width, which is 1.300 x 4.550 =
5.92 um2 a row. The straps therefore add 42 percent to the cell's box and take 29 percent of a row.

Moving the straps is the work of the cell area study (`Khurel: architecture`, section 9, step 12). The
cell_area stretch row (zs_cell.area_um2 at most 10 um2) is judged on the bounding box and is missed by the
sized cell.
