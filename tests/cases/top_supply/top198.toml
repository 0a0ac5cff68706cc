# Configuration top198: col16's column run at the kit's top supply alone (1.98 V), at 27 C, on the grid that
# the device table subset in tests/cases/tables holds. tests/test_size.py sizes it with `khurel size`
# against col16's specification.

name = "top198"
kit = "sky130"
rows = 16
compute_rows = 8
march_end_rows = 8

[supply]
vdd_nom_v = 1.98
vdd_min_v = 1.98
vdd_max_v = 1.98

[temperature]
temp_min_c = 27
temp_nom_c = 27
temp_max_c = 27

[sizing]
snm_margin_mv = 30
mismatch_sigmas = 3
write_trip_min_v = 0.2
rbl_cap_ff = 13.5
sense_ns = 1.0
sense_sigma_mv = 20

# Add to the latch's bias and 3 sigma before SE fires
sense_margin_mv = 10

# Restore RBL and HI from 0 V to within 2 mV of the supply in 1 ns at ss, 1.62 V, 125 C. 2 mV is small
# against the 13 mV by which the latch's bias clears 3 sigma.
precharge_ns = 1.0
precharge_residual_mv = 2
hi_extra_ff = 12

# Size the wordline pulse for a read energy ratio this far under its limit
energy_ratio_margin = 0.02
write_pulse_ratio = 2
compute_pulse_ns = 0.3
compute_precharge_ns = 4.0
compute_sample_ns = 0.5
step_margin_mv = 10
inl_margin_lsb = 0.1

[grid]
nmos_w_um = [0.42, 0.84]
nmos_l_um = [0.15, 0.18]
pmos_w_um = [0.42, 0.84]
pmos_l_um = [0.15, 0.18]
vsb_v = [0.0, 0.3, 0.6, 0.9, 1.2, 1.5, 1.98]
bias_step_v = 0.05
mismatch_w_um = [0.42, 0.84, 2.0, 5.0]
mismatch_l_um = [0.15, 0.25, 0.5, 1.0]
mismatch_pairs = 200
mim_side_um = [2.0, 5.0, 10.0, 20.0, 50.0, 100.0]
res_w_um = [0.35, 0.69, 1.41]
res_l_um = [5.0, 20.0]
