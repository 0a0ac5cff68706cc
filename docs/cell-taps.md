# Well and substrate taps of zs_cell

Choice: **zs_cell carries its own taps.** A lone cell without well and substrate taps fails Magic's full rules
(`signoff help drawn`), and signoff checks zs_cell alone, so the cell's layout proc
(src/khurel/layout/zs_cell.tcl) draws a p-tap row under the VSS rail at the bottom of the cell and an n-tap
row under the VDD rail at the top, each with a licon every 0.51 um tied to its rail through an mcon.
A separate tap cell of the project's own drawing was the other choice; it would need its own DRC context in
signoff and a rule for its pitch in the array, and it can still replace the in-cell taps once the column is
laid out whole, if the cell area study (`Khurel: architecture`, section 9, step 12) finds it worth the space.

Area, from the coordinates that the proc drew at the starting sizes of configs/col16.toml (`make layout`,
build/col16/mag/zs_cell.mag): the cell is 3.235 um x 5.525 um = 17.87 um2 drawn (signoff's bounding box,
17.95 um2, includes the label boxes at the edge).

| part | height it adds | area it adds |
|---|---|---|
| p-tap row (0.29 um tap under the VSS rail, which the cell needs anyway); the RWL poly contact then keeps licon.9's 0.235 um from the tap instead of the 0.14 um metal1 space from the rail | about 0.10 um | about 0.3 um2 |
| n-tap row: 0.27 um diffusion space from the p row, the 0.29 um tap, and the n-well's 0.18 um overlap past it, less the poly end cap that the p row needs anyway | about 0.56 um | about 1.8 um2 |
| both | about 0.66 um of 5.525 um | about 2.1 um2, 12 percent of the cell |

These are worked out from the drawn rows, not from a second layout without taps; no such layout was drawn.
