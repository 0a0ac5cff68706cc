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

The figures below are taken from the coordinates that the proc draws at the starting sizes of
configs/col16.toml (`make layout`, which writes build/col16/mag/zs_cell.mag), except the bounding box, which
is signoff's figure from the CI run on commit 1a1170e (runs/ci-time.md).

| figure | value |
|---|---|
| drawn cell | 3.235 um x 5.525 um = 17.87 um2 |
| signoff's bounding box, including the label boxes at the edge | 17.95 um2 |
| pitch of a row in zs_array | 4.955 um |
| area of a cell in zs_array | 3.235 um x 4.955 um = 16.03 um2 |

The pitch is the drawn height less half the p-tap row (0.49 um) and half the n-tap row with its well overlap
(0.65 um).

The taps cost the area below. In zs_array every tap row is shared by two cells, so a cell there pays about
half of what a lone cell pays.

| part | lone cell, height and area | a cell in zs_array, height and area |
|---|---|---|
| p-tap row, a 0.29 um tap under the VSS rail (which the cell needs anyway). The RWL poly contact must then keep 0.235 um from the tap (licon.9) instead of 0.14 um from the rail (metal1 space). | about 0.10 um, 0.3 um2 | about 0.05 um, 0.16 um2 |
| n-tap row, made of 0.27 um diffusion space from the p row, the 0.29 um tap and the n-well's 0.18 um overlap past it, less the poly end cap that the p row needs anyway | about 0.56 um, 1.8 um2 | about 0.28 um, 0.9 um2 |
| both | about 0.66 um of 5.525 um, 2.1 um2, 12 percent of the cell | about 0.33 um of 4.955 um, 1.1 um2, 7 percent of the cell |

These costs are worked out from the drawn coordinates, not from a second layout. No layout without taps was
drawn.

The cell_area stretch row (zs_cell.area_um2 at most 10 um2) is still missed at the starting sizes.
