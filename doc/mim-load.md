# MiM load

In compute mode up to eight read wordlines rise together for t_c, and every raised cell holding 1 draws its
read stack's current from RBL. mim_load hangs a cap_mim_m3_1 capacitor on RBL for that time, so that each
conducting cell lowers RBL by one step, step = I_cell t_c / (C_MiM + C_RBL). In a read the capacitor is off
RBL, so the read column keeps the load it was sized for.

## Ports

| port | direction | function |
|---|---|---|
| RBL | inout | read bitline of the column |
| PRE_N | in | MiM precharge, active low; zs_column drives it from MPRE_N = NAND(PRE, CMODE), so that it stays high in a read |
| CMODE | in | compute mode, high to tie the MiM to RBL |
| CMODE_N | in | CMODE inverted, from the inverter MPM and MNM in zs_column |
| VDD, VSS | inout | supply |

## Devices

| device | type | connection | size |
|---|---|---|---|
| MNS, MPS | transmission gate | RBL to the MiM's top plate (MIM), gates CMODE and CMODE_N | sw_n and sw_p |
| MPA over MPB | PMOS stack | VDD to MIM, gates PRE_N and CMODE_N | pre_w_um / pre_l_um |
| CM | cap_mim_m3_1 | top plate (capm, metal4) on MIM, bottom plate (metal3) on VSS | mim_w_um x mim_l_um |

The switch is a transmission gate, so that the MiM reaches VDD. The MiM has its own precharge, which conducts
only while PRE_N is low and CMODE high, so the read precharge stays sized for RBL alone (design review R2
and R7).

## Sizing

`khurel size` sizes mim_load after the read column and records it under `mim` in sizing.json, with the
predictions beside the sizes.

- The switch is built from copies of the grid's widest devices at the least length (5.0/0.15 um each). It
  carries the current of up to eight cells between RBL and the MiM, so while the pulse lasts RBL runs below
  the MiM by that current times the switch's resistance, and the cells see the lower level. The sizer takes
  the fewest copies (one to four) for which the least step, the INL and the flip level below are held, and
  sizes the read column again with that switch in place, because the switch's junctions load RBL in a read.
  The read column is sized first with four copies standing in, so that it is sized once when the MiM keeps
  four, as both configurations do since the compute-bench issue; a count of copies for which no MiM gives the
  least step is recorded as refused and the next count is tried. zs_column
  gives HI off copies of the switch (MDN and MDP), so that HI keeps the capacitance of RBL.
- The MiM is 4.0 um wide, so that it fits over the array. Its length is the longest on the 5 nm grid whose
  least step over every condition of the box stays at least 30 mV plus step_margin_mv (10 mV), and whose
  least step less 3 sigma of the read stack's current mismatch stays at least 30 mV at tt, 1.62 V, -40 and
  125 C. The MiM's own corner goes with the process (cap high at ss, low at ff, nominal otherwise), and its
  capacitance comes from the device tables' fit C = Ca (W + dw) (L + dw).
- C_RBL is every load on RBL in compute mode, as the read column's sizing measured it on the schematic in
  ngspice (cells, wire, precharge, read latch and the switch), the largest of its conditions for the least
  step and the least for the greatest drop. A later load on RBL, such as the comparators' inputs, enters this
  sum and shrinks the MiM, never the step (design review W1).
- The levels V(0) to V(8) come from integrating two nodes over the pulse, RBL and the MiM joined by the
  switch (its NMOS and PMOS currents from the device tables), with k raised cells each drawing the tables'
  stack current at RBL's level, and the other raised cells, which hold 0, each driving into RBL the current
  that N5 passes from their QB once RBL falls below it. After the pulse the integration goes on with the
  wordlines off for t_csample (compute_sample_ns, 1.5 ns), while the MiM still gives RBL its charge through
  the switch, and the level is RBL at that time, where the comparators fire. The prediction therefore
  carries the INL that comes from the stacks leaving saturation as RBL falls below the MiM, and that of a
  switch whose devices both conduct weakly where the two nodes meet near mid-supply at 1.62 V. The INL must
  stay at most 0.5 LSB less inl_margin_lsb (0.1) at every condition. The compute-bench issue added the
  sample and the raised 0-cells, after the extracted column's levels at sf_cold, sampled 0.5 ns after the
  pulse, were still rising (doc/compute-bench.md).
- A raised cell holding 0 sees RBL below its QB. The sizer predicts, at each condition, the RBL level below
  which such a cell flips when RBL is held there (the cell's two curves with N5 on to RBL), and holds RBL's
  lowest level during the pulse above it. This static bound is conservative, because the pulse is short.
- Under mismatch, each raised stack has its own current with the relative sigma of the read stack that the
  cell's sizing records. The INL's sigma is that sigma times the square root of k (8 - k) / 8 at its worst
  count (k = 4), and the sizer holds the INL plus 3 sigma to 0.5 LSB.
- The MiM precharge pair takes the least width of the grid that restores the MiM from its count-8 level to
  within precharge_residual_mv (2 mV) of VDD within compute_precharge_ns (t_cpre, 2.5 ns) at ss, 1.62 V,
  125 C, cap high. The read precharge's own path through the switch is left out. The pair is not sized to
  charge the MiM from 0 V: after power-up the MiM starts discharged, and the first compute after power-up is
  not valid. One compute cycle must be spent before the first count, as the compute bench does with its
  history cycle (doc/compute-bench.md).

t_c (compute_pulse_ns, 0.3 ns), the compute precharge time and the sample time t_csample
(compute_sample_ns, 1.5 ns) go into the record's timing for the benches. t_c is the least pulse width at half
swing at the column's RWL pins, which the wordline drivers must deliver: the compute bench times it at the
inputs of its own wordline inverters, and an inverter can narrow the pulse that it passes on. You find the
chosen sizes and the predictions under `mim` in designs/NAME/sizing.json, and the signed-off figures in the
README's results table.

## Layout

The MiM lies over the array, on metal3, capm and metal4, which the array does not use, so it costs the
column no area. Its bottom plate (metal3) ties to the array's VSS strap through a via2 at each cell it
covers, and a metal4 lead carries its top plate (MIM) down past the write driver to the switch block.
mim_load is drawn from two child cells, mim_load_sw with the four devices and mim_load_cap with the MiM,
which zs_column places apart. The MiM is drawn by the project's own proc, because the kit's generator stops
at 30 um of length.

The switch block is placed under the write driver, with its RBL column under the array's bitline. A switch
wider than 5 um is drawn as equal fingers of at most 5 um that share one diffusion, MIM on the even contact
columns and RBL on the odd ones, so 15 um is three 5 um fingers. The RBL columns are joined in metal1 across
each row and carried to the array in metal2 from the first one. A width that cannot be split into equal
fingers on the 5 nm grid (5.045 um, for example) is refused, because the jog between unequal fingers breaks
the diffusion overhang rule (poly.7).

MDN and MDP are drawn by the same rule in a band over the latch, with HI where the switch has RBL and the
same wiring, so the extracted junction on HI equals the switch's on RBL. In the layout of the MiM-load
issue (two switch copies, col16) HI's metal2 riser to the band was about 24 um long against about 18 um of
RBL's to the switch block, so the two wires are close but not equal; the four-copy layout was not measured.
