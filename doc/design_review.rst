Design review
=============

Each finding below is a concrete case that breaks the plan (`Khurel: architecture`) or what was built from
it, with the fix that the plan or the design now carries and the test or run that must show it. R1 to R12
come from the first review of the plan (`Design review of the plan`), which was held before any design work,
and S1 from case 1 of the second review. T1 to L2 were found later, on the plan or on the landed cell,
H3, H4, H5, H6, E2 and R13 on the extracted read column, and H7 on the extracted latch. V1 to V3 come from
trying the landed tool at commit 75df3bf as a new user would, W1 to W4 from the review of the fourth plan
change, which added the write path and split the compute work in two (`Design review of the plan`, section
"Review of the fourth plan change"), and W5 on the extracted column with its write driver. No limit of the
specification was eased to close a finding.

Before you change a block, look up its rows here. The fix column is the rule that your change must keep, and
the test or run column names what must still pass afterwards. A row that is not built yet names the step of
the order of work (`Khurel: architecture`, section 9) that builds its test. Every open row stands on
signoff/pending under the key khurel:review:ID (for example khurel:review:R1) until its test or run exists.

The figures of E1, H1, H2, C1 to C3, P1 and L1 come from schematic studies and a Monte Carlo run in scratch
decks outside the project, and those of W1 to W3 are estimates made by reading the plan. Treat them as
estimates, because the project's own benches will replace them.

Severity is one of three levels:

- **high**: a binding row of the specification would be failed, or passed falsely, on silicon or in
  sign-off, or the column's read or compute output would be wrong.
- **medium**: a figure is misstated or a check can be bypassed, but no binding row is decided wrongly by it
  alone.
- **low**: planning, process or budget.

The state is "run" with the test or run named, "not built yet" with the step that builds it, or "planning
finding, no test".

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 17 8

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - state
   * - R1
     - The DZS latch fires only when RBL < Tj - bias, and its bias of at least 3 sigma (50 to 75 mV) exceeds
       half a compute step (15 to 18 mV). T1 and T2 then lie above the precharge level, so C[1] and C[2]
       never fire. The bias does not track the step over corners either.
     - high
     - zs_sense gains EQ at the foot of its three added NMOS. The comparators tie EQ to VSS (bias about 0)
       and are sized on their own from the same template (3 sigma <= LSB/2). The sizer fails when a tap falls
       outside [BOT, TOP].
     - sizer test with a tap outside the span, compute bench at counts 1 and 2 at ss_hot and ff_cold; zs_sense
       with EQ at its foot, tied to SE on the trip bench (``signoff run``, read0_equal_inputs)
     - EQ built (step 4); comparators and tap span not built yet (steps 7 and 8)
   * - R2
     - mim_load could charge only through the CMODE switch. At power-up the MiM sits at 0 V and drags RBL to
       count 8, after a count-8 compute the next count 0 reads as a high count, and an NMOS switch stops at
       VDD - Vt. A bench that starts from the operating point hides all three.
     - high
     - CMODE rises before PRE_N falls, the switch is a PMOS or transmission gate, and the MiM has its own
       precharge PMOS gated by PRE_N and CMODE. The compute bench starts with the MiM at 0 V and runs a
       count-8 cycle before each measured count.
     - compute bench with ``.ic`` MiM = 0 V and the count-8 history cycle
     - run: the transmission gate and the MiM's own precharge pair in mim_load (doc/mim-load.md), and the
       compute bench on the extracted column from ``.ic`` MiM = 0 V, with a count-8 history cycle before each
       of the counts 0 to 8 (doc/compute-bench.md). Its rows are met at every corner and in the 80 samples of
       both configurations (README, results, CI run of commit 291188a). Count 0 after the count-8 history lies
       above the supply at every corner, not short of it; what lifts it at the end of the precharge was not
       looked into
   * - R3
     - OUT rests high and falls only on a read 0, while OUTB falls on a read 1. Access measured on DOUT = OUT
       finds no edge on any correct read 1, which voids the run, and only a wrong read gives an edge.
     - high
     - Access is measured to the half-swing fall of the node that falls (OUT on a read 0, OUTB on a read 1),
       and DOUT is OUTB inverted. A wrong read then finds no edge and voids the run.
     - read bench on both reads, and a test of the measure on a hand-made waveform of each kind
     - run: ``tests/test_measure_read.py``, and the read bench of both configurations (doc/read-column.md)
   * - R4
     - With khurel installed (site-packages or editable), the fault copy that signoff builds imports the
       original, unpatched generators and Tcl. Every planted fault is then reported uncaught, or caught by the
       wrong check.
     - medium
     - Every stage and post step runs with a relative PYTHONPATH=src from the tree it stands in. CI installs
       the dependencies only (``make setup``), and the layout procs are found beside the package.
     - ``tests/test_project.py::test_khurel_runs_from_the_tree`` and
       ``::test_post_step_imports_the_tree_it_runs_in``
     - run
   * - R5
     - The stages wrote into designs/ in place, so ``[[rebuilt]]`` compared each committed view with itself
       and a stale view always passed.
     - medium
     - Stages write under build/NAME/, ``make designs`` copies the small views into designs/NAME/, and
       ``[[rebuilt]]`` pairs designs/NAME with build/NAME. Numbers in generated text have fixed digits.
     - the rebuilt check of ``signoff run`` on col16 and col32
     - run, for the views built so far
   * - R6
     - The first lock held about 307 and 275 runs plus about 100 fault runs, each loading models for 5.5 s.
       That is about 57 minutes on 2 cores before any DRC, LVS, extraction or transient time, against the
       specification's ceiling of 60 minutes.
     - low
     - Seven named PVT corners, faults in col16 only, a short pattern test, and the full cross product moved
       to ``make confirm``. The 5.5 s was later found to be the ``.lib`` load. Signoff writes plain
       ``.include`` lines, which load in about 0.3 s, so Monte Carlo went back to both temperature extremes
       at 1.62 V.
     - runs/ci-time.md (.ci/run timed on two cores at each landing that changes it)
     - run
   * - R7
     - Counting only the column's VDD leaves out the gate charge of PRE_N, SE and RWL from ideal bench
       sources. A precharge device sized for the MiM adds 10 to 32 fJ a cycle against about 10 fJ of read-1
       bitline energy, so a measured ratio of 0.55 could be 0.75 to 0.8 in fact.
     - high
     - The read bench drives every control input through inverters on a second measured supply, counts that
       charge, and prints the ratio without drivers too. The MiM has its own precharge, so the read
       precharge stays sized for RBL.
     - read bench printing both ratios, hand calculation of energy from a constant current over a window
     - run: ``tests/test_measure_read.py::test_energy_matches_hand_calculation`` and
       ``::test_inverter_charging_a_capacitor``, and the read bench of both configurations
   * - R8
     - Sigma from 40 samples lies within 0.78 to 1.22 of the true sigma (95 percent). A perfect Pelgrom
       prediction then misses the 25 percent band about 4 percent of the time, and bias + 3 sigma at a true
       150 mV reads anywhere from 132 to 168 mV, so read1_swing_needed can pass a latch that is over its
       limit.
     - high
     - Offset sigma accuracy uses 300 samples at tt (band 0.92 to 1.08), outside CI. The sizer targets
       sigma <= 20 mV with the bias centred in the window.
     - runs/accuracy-offset.md from 300 samples; ``tests/test_sense_sizing.py::test_window_edges`` and
       ``::test_window_widens_the_predicted_spread_by_the_estimate_ratio``
     - run: sigma within -0.5 to +17.4 percent of 300 samples; the sizer widens the predicted sigma by 1.22
   * - R9
     - The first step of the order of work bundled about ten pieces, about 30 hours in one chain against
       issues of about three hours.
     - low
     - The order of work was split into twelve issues of about three hours, each landing with CI green.
     - each issue's size
     - planning finding, no test
   * - R10
     - ``xschem -n`` without top_subckt writes the top cell with no .subckt wrapper, so LVS and every bench,
       which need one, fail.
     - high
     - khurel.xschem netlists with ``-n -s -q -x`` and top_subckt set.
     - ``tests/test_project.py::test_zs_cell_netlist_is_one_subckt_in_plan_order`` and
       ``::test_zs_array_netlist_is_one_subckt_with_the_configured_rows``
     - run
   * - R11
     - zs_column had no port for the compute pulse of the replica bitline. The replica could not fall with
       the compute rows, so BOT, which sets the ladder taps, could not reach the eight-cell level.
     - high
     - zs_column gains RREF, raised with the compute rows.
     - compute bench driving RREF
     - not built yet (step 7)
   * - R12
     - With N5 longer than minimum, a QB pull-down of N5's width still leaves a W/L ratio above 1, so the
       planted fault cell_pulldown_at_access_width can survive read_snm.
     - medium
     - None in the design. The fault stays as the specification states it. If the chosen design lets it
       survive, it is a listed miss with its reason, and the design is not weakened to catch it.
     - faults check of ``signoff run signoff/col16.toml``
     - run: the fault survives, because the sized cell's pull-down already has N5's width (0.42 um) and
       N5's 0.18 um length holds the read SNM (doc/cell-sizing.md); a listed miss on signoff/pending
   * - S1
     - C[8:1] were bare latch nodes. About 10 fF of user load on OUT alone shifts a threshold by tens of mV
       against a 30 mV step and slows the ladder tap before CSE.
     - high
     - Each C[j] is driven by an inverter from OUTB, with a matching dummy inverter on OUT, so both latch
       nodes carry the same load. The compute bench puts a stated load on every C[j].
     - compute bench with the stated load on C[8:1]
     - not built yet (step 8)
   * - T1
     - The landed zs_cell did not tile. Stacked by translation, every seam fails Magic's full rules (p-tap
       to n-well 0.10 um, diff/tap.11 needs 0.13 um). Mirrored with abutting boxes, the facing p-taps are
       0.20 um apart (diff/tap.3 needs 0.27 um). Mirrored rows sharing tap rows are clean (16.03 um2 a cell)
       but leave two VDD nets and VSS joined only through the substrate.
     - high
     - zs_array mirrors every second row so that neighbours share a tap row and its rail, and vertical VDD
       and VSS straps in metal2 join every rail. zs_array is signed off as its own cell in both
       configurations.
     - ``signoff run signoff/col16.toml`` and ``signoff run signoff/col32.toml``, items zs_array drc, lvs
       and pex
     - run
   * - T2
     - The plan held the write margin at sf, taking sf for slow NMOS, but in this kit sf is fast NMOS with
       slow PMOS. The extracted starting cell's write trip is 0.692 V at sf 1.62 V -40 C and 0.380 V at fs
       1.62 V 125 C, so the pull-up would have been sized at the easier corner.
     - medium
     - The write margin is held at fs, 1.62 V, -40 and 125 C. A device-table test asserts the current
       ordering of the corners (NMOS sf > tt > fs, PMOS fs > tt > sf).
     - device-table test of that ordering (tests/test_tables_kit.py), the sizer's write trip at fs
       (doc/cell-sizing.md), march bench at fs_hot
     - run: the ordering test, the sizer, and the march bench on the extracted column with no wrong read,
       at fs_hot in both configurations and at fs, 1.62 V, -40 C in col16 (doc/pattern-test.md,
       runs/crossings-col16.md)
   * - T3
     - The seven corners do not bound the box. The starting cell's read SNM is 302 mV at sf 1.62 V 125 C,
       34 mV under the least corner (336 mV at sf_cold), so a cell with less margin could pass every corner
       and fail read_snm inside the box.
     - high
     - Each block's shortest bench runs once at the crossings (runs/crossings-NAME.md). ``make confirm``
       covers the full box.
     - runs/crossings-col16.md (the snm bench on the extracted zs_cell at the twenty crossings of the box)
     - run
   * - E1
     - In a 16-row study (tt 1.8 V), two-inverter drivers much larger than their 1 to 4 fF loads drew 58 of
       the 78 fJ that both reads share. The ratio then depended on the bench, 0.75 with the wordline cut at
       SE and 0.40 on VDD alone, on either side of the 0.6 limit.
     - high
     - energy_ratio counts VDD's charge plus the charge that the drivers deliver into the column's control
       inputs, and energy_ratio_with_drivers and energy_ratio_column are printed beside it. t_rwl is the
       shortest pulse that meets the ratio with margin. No capacitance is added to RBL.
     - read bench printing the three ratios, doc/energy-budget.md with the split and the ratio against t_rwl
     - run: the read bench of both configurations and doc/energy-budget.md
   * - H1
     - A bare HI node (precharge drain and latch gate, about 1 fF) was pushed up 290 mV by the PRE_N edge
       and down 650 mV by SE through the latch's input device, while RBL (13.5 fF) barely moved. A read 0
       then sees hundreds of mV of false input, which a trip bench with ideal input sources cannot show.
     - high
     - HI carries a drawn capacitance matched to RBL's. The trip bench drives INP and INN through the
       column's capacitances, precharged and then released.
     - trip bench on released inputs loaded by the column's RBL capacitance (``signoff run``); read bench
       reading a 0 at tt and ss_hot, HI - RBL at SE in doc/energy-budget.md
     - run: HI's capacitor is sized not lighter than RBL (H3), and the extracted column reads every 0 at
       the seven corners and the twenty crossings of col16, with HI - RBL at SE between -2.3 and -8.7 mV
   * - H2
     - The latch needed 350 to 413 mV of swing in the column at 125 C against a static trip of 93 mV. The
       node between N2 (gate on VDD) and N3 floated above VDD before SE (1.67 V at tt 1.62 V 125 C), so a
       read 1 was read as 0.
     - high
     - The equal-input path is drawn so that no node floats before SE (in the baseline latch, N3's gate is
       on OUTB). The sizer's bias is checked against the trip bench at 125 C.
     - trip bench at ss_hot and fs_hot (runs/crossings-col16.md), read bench at the 125 C points
     - run: MND's gate is on OUTB, and the read bench reads right at every 125 C point of both
       configurations (runs/crossings-col16.md)
   * - C1
     - With a 121 um2 MiM and t_c of 300 ps, the least step ran from 43.4 mV (ss 1.62 V 125 C) to 148.7 mV
       (ff 1.98 V -40 C). A ladder at fixed fractions of VDD missed at five of seven corners, by up to 381 mV.
     - high
     - The reference tracks. TOP is the precharge level, and BOT the level of a replica bitline with eight
       conducting cells, the same load and the same pulse.
     - compute bench at every corner with the drawn reference
     - measured, not built yet: on the extracted column the least step runs from 32.6 mV (ss_hot) to 110.2 mV
       (ff_cold) in col16, 3.4 times, and from 31.3 to 70.3 mV in col32, all at 1.62 V, 2.2 times (compute
       bench in the CI run of commit 291188a; runs/crossings-col16.md has the twenty crossings); the tracking
       reference comes with the comparators
   * - C2
     - The tracking ladder was first measured with BOT through an ideal unity buffer, but a res_high_po
       ladder hung on the replica discharges it during the compare window. A drawn OTA on BOT had an offset
       of -20.6 mV (ss hot) to +38.5 mV (ff cold), more than a 30 mV step.
     - high
     - The ladder hangs straight on a four-group replica through a PMOS switch at its top, closed from the
       end of the pulse to CSE. In a second study it held every corner (least margin 17.3 mV, replica rising
       1.5 to 4.3 mV/ns). No ideal element stays.
     - compute bench on the extracted column, tap levels printed at CSE
     - not built yet (step 7)
   * - C3
     - One 8-cell replica carried 15.7 mV sigma in BOT - V(8) (40 samples, tt 1.62 V 125 C), and 2 of 40
       samples put a threshold on the wrong side before any comparator offset. The least corner margin of
       19.5 mV left room for a comparator sigma of only 6.5 mV.
     - high
     - The replica averages four groups on four times the load (BOT sigma 7.0 mV, from 11.4 mV with two),
       and the comparators are sized for the margin left (sigma <= 5.8 mV). The rest has no fix in the plan.
       The column's own V(8) sigma (12.2 mV) still put 1 of 40 samples wrong, and a self-ending pulse made
       it worse (9 of 40, INL 0.65 LSB at ss cold, twice the energy). Every sample would be right only with
       a read stack of about twice the area or a trim, which the cell sizing weighs against cell area.
     - compute bench in 40 samples, thermometer_code row (stretch)
     - not built yet (steps 7 and 8)
   * - P1
     - In a scratch Monte Carlo (tt 27 C), pair sigma of threshold difference was 4.31 mV at 4.0/0.50
       (A_VT 4.3 mV um), 16.2 mV at 1.0/0.30 (6.3), 29.8 mV at 0.42/0.40 (8.6) and 84.0 mV at 0.42/0.15
       (14.9), so one fitted A_VT is wrong by up to 3x. The latch's sigma (15.8 to 18.4 mV) was set by its
       1.0/0.30 cross-coupled pairs, referred at about 0.7, not by its input pair (4.3 mV alone).
     - medium
     - The tables hold sigma at each geometry. The prediction takes every pair at its own geometry and refers
       the cross-coupled pairs through the input pair's gain.
     - offset sigma accuracy against 300 samples (runs/accuracy-offset.md),
       ``tests/test_predict_sense.py::test_predicted_sigma_against_a_monte_carlo_of_the_latch``
     - run: every pair at its own geometry, the pairs referred through the latch's own trip
   * - L1
     - The least-energy StrongARM-like latch that met the offset window spent 93 fJ a decision at tt 1.8 V,
       52 fJ of it restoring its intermediate nodes. The 16-row column then reached 0.642 to 0.672 with the
       wordline held to the precharge (0.81 to 0.83 cut at SE) and missed 0.6. 32 rows met it (0.508 to
       0.531 held).
     - high
     - The sizer picks the least-energy latch that meets the window, starting from the paper's latch
       without intermediate nodes. A third study drew it (N3's gate on OUTB, N4 on SE, N2 held off as
       matching load) and met the window at 56 fJ a decision, with a 16-row ratio of 0.529 to 0.553 held to
       the precharge (0.62 to 0.71 cut at SE). If no latch meets both rows at 16 rows, read0_energy_ratio
       stays unmet with its best figure after three recorded attempts.
     - trip rows, read bench and doc/energy-budget.md in both configurations
     - run: col32 meets the ratio on the extracted column and col16 misses it (0.722 at tt, 1.98 V,
       125 C) after three recorded attempts (doc/energy-budget.md); the latch search takes the first latch
       that meets the window without proving it the least in energy
   * - L2
     - With the isolated latch, OUTB follows RBL through its pass device with a lag. SE at 71 ps after RWL
       (150 mV on RBL at ss 1.62 V 125 C) misread eight read-1 cases in the column, one with 442 mV on RBL,
       and the trip bench hid the lag because its input ramp ended 80 ps before SE. At sf 1.62 V -40 C the
       nominal trip was 159 mV, over the window, where the swing rows (sampled at tt only) do not look.
     - high
     - t_se is sized on the column, on the swing at the latch node. The trip bench fires SE at the end of
       its input ramp. The read bench and the crossings run the sf cold and ss points.
     - read bench at ss_hot, ss_cold and sf_cold, runs/crossings-NAME.md
     - run: t_se is lengthened until the schematic column's latch node carries the swing at ss_hot,
       ss_cold and sf 1.62 V -40 C, and the extracted column reads right at those points and at the
       twenty crossings of col16 (runs/crossings-col16.md)
   * - H3
     - HI's capacitor was taken as the grid's nearest to RBL's load and came out 2.4 fF lighter on the
       extraction (28.2 against 30.6 fF at ss, 1.62 V, 125 C), and PRE_N was drawn past HI and SA_OUT but
       not past RBL and SA_OUTB. The PRE_N edge then lifted HI 16 mV more than RBL, and the extracted col16
       column read a 0 as a 1 at ss_hot and ss_cold.
     - high
     - HI's capacitor is the least of the grid whose load is not lighter than RBL's at tt and at ss, 1.62 V,
       125 C. PRE_N runs past RBL and SA_OUTB as far as it runs past HI and SA_OUT.
     - ``tests/test_column_sizing.py::test_least_capacitor_never_falls_short``, and the read bench at the
       seven corners and the twenty crossings of col16
     - run
   * - H4
     - After a read 1 with the wordline held, 1 ns of precharge left RBL 31 mV short of the supply and HI 8 mV
       over it (extracted col16, ss_hot), although the tables gave a restore of 0.78 ns. OUTB and the latch's
       inner nodes refill through the pass device behind RBL, which the tables leave out. A read 0 right
       after it was read as a 1 at ss_hot at both temperatures. The read bench read each row only after a
       read of the same kind, so it hid the case.
     - high
     - The read bench reads the other row before the settled read, so that the first read of each row follows
       a read of the other value, and every read must be right. It prints restore_mv, and the sizer widens
       the precharge until the bench at ss, 1.62 V, 125 C leaves RBL and HI within 2 mV of the supply after
       every read. The precharge time is 1.5 ns.
     - ``tests/test_measure_read.py::test_a_wrong_checked_read_fails`` and
       ``::test_restore_is_the_largest_shortfall``, and the read bench at the seven corners and the twenty
       crossings of col16
     - run
   * - E2
     - The sizer's read bench carried wire on RBL and HI only. The extracted column's wire on SA_OUT,
       SA_OUTB, SE and PRE_N (11.7 fF in col16) adds to both reads alike and put the extracted col16 ratio
       0.08 to 0.10 over the sizer's at every tt point (0.713 against 0.622 at 1.98 V, 125 C). A wordline
       pulse sized to the target on the schematic could then miss the row on the extraction.
     - high
     - The sizer's netlists carry the wire of every drawn net of the column from the col16 extraction. Its
       prediction then lies 0.026 to 0.034 under the extracted ratio, and it aims 0.04 under the limit
       (doc/energy-budget.md).
     - read bench on the extracted column beside the sizer's figure at each tt point
     - run
   * - R13
     - On a correct read 0 the tail pulls OUT and OUTB down together, and on the schematic column at sf,
       1.62 V, -40 C OUTB dipped to 0.81 V before it rose back. The first read measure called any dip of the holding node
       below half swing a wrong read and voided correct reads.
     - medium
     - A read is wrong when the falling node never falls through half swing, when a node stands on the
       wrong side of half swing at the end of the sense time, or when DOUT is wrong then. A holding node that
       dips and rises back makes the read slower, and the access runs until it is back above half swing.
     - ``tests/test_measure_read.py::test_dip_of_the_holding_node_lengthens_access`` and the wrong-read
       cases of the same file
     - run
   * - H5
     - The sizer widens the precharge until RBL and HI are back within 2 mV of the supply after every read at
       ss, 1.62 V, 125 C only. At ss, 1.62 V, -40 C the precharge PMOS is weaker, and the extracted columns
       leave 4.38 mV (col16) and 5.04 mV (col32) short (build of 25dcd9b), and 5.28 and 5.97 mV with the
       write driver (build of 703a98c), where col32 also leaves 2.13 mV at 125 C, because the loop runs on
       the schematic. Every read there was right, but a larger shortfall would move the latch's inputs apart
       before SE.
     - medium
     - The restore loop of the column sizer holds the 2 mV at both temperature edges of ss, 1.62 V, with a
       margin for the extraction.
     - read bench at ss_cold, restore_mv within 2 mV
     - built: the restore loop runs at ss, 1.62 V, -40 and 125 C (doc/read-column.md); not met on the
       extracted col32 column, which is left 2.17 mV short at ss_cold while every read there is right, and
       col16 is left 0.94 mV (runs/signoff-latch-supply.md, signoff/pending)
   * - H6
     - Sized on 13.5 fF and an ideal SE, the long foot left the read-0 bias to kick; read 0 failed in
       mismatch at ss_cold.
     - high
     - Trip bench on the column's loads; the path sets half the bias.
     - read_mismatch
     - run in col16; col32 still misreads (runs/signoff-latch-supply.md, signoff/pending)
   * - H7
     - Sized at 1.62 V alone, the latch's bias rose with supply, and col16 needed 173.9 mV at 1.98 V.
     - high
     - The search holds the window at both supply edges.
     - read1_swing_needed at 1.98 V
     - run (runs/signoff-latch-supply.md)
   * - V1
     - A configuration whose supply box is 1.98 to 1.98 V stopped in ``khurel size`` with a gate bias of
       2.00064 V, outside the tables (0 to 2.0 V), because the mismatch differences stepped past the sweep.
       col16's box also reaches 1.98 V, but its mismatch conditions sit at 1.62 V, which hid the fault. The
       sizer stops instead of giving a size, so no binding row is decided wrongly.
     - medium
     - The bias axes of the device tables reach past the top supply (1.98 V) by the largest threshold shift
       that the sizer applies. khurel.predict.headroom derives that shift from the measured mismatch at the
       configuration's sigma count, and the tables build sweeps to it. The table reader still stops on a bias
       outside its axes.
     - ``tests/test_size.py::test_a_configuration_at_the_top_supply_sizes`` and
       ``tests/test_tables_kit.py::test_a_bias_past_the_top_of_the_tables_stops``
     - run
   * - V2
     - khurel.xschem took its list of cells from the cell modules, which take their schematic primitives from
       khurel.xschem. The import circle grew with every cell added.
     - low
     - The loop over the cells is placed in the schematic stage (khurel.schematic). khurel.xschem is a library
       of primitives and imports no cell.
     - ``tests/test_project.py::test_xschem_imports_no_cell``
     - run
   * - V3
     - The README gave 14.17 um2 as a cell's area in zs_array. The built array is 4.415 by 72.800 um at 16
       rows, or 20.09 um2 a row, because the column of metal2 VDD and VSS straps beside the cells adds
       1.300 um to the cell's width of 3.115 um. The cell_area row is judged on signoff's own bounding box, so
       only the figure was wrong.
     - medium
     - The README (section Results) and `Taps of zs_cell` (section Area) give the cell's box and the array's
       area a row with the straps' share, each with the run that printed it. Moving the straps is the work of
       the cell area study (`Khurel: architecture`, section 9, step 12).
     - the layout stage (``make layout``) of col16 and col32 on commit 75df3bf
     - run
   * - W1
     - C_MiM is sized in step 7, before the comparators exist. Eight comparators, each sized for sigma
       <= 5.8 mV, follow RBL until CSE and add about 100 to 400 fF, the order of C_MiM itself (about 240 fF).
       A step met in step 7 then falls by a quarter to a half at ss_hot once step 8 adds them, and the
       replica no longer matches the column.
     - high
     - C_RBL in the step formula counts every load on RBL in compute mode from the sizing record (cells, wire,
       precharge, read latch and, once drawn, the comparators). Adding the comparators then shrinks the MiM
       and leaves the step as it was. The replica groups carry the same loads.
     - compute bench after step 8 with every compute row still met, sizer test with a comparator load
     - built in the sizer: C_MiM is sized on the read column's measured RBL load and the compute-mode load
       of the switch, and ``tests/test_mim_sizing.py::test_a_load_added_to_rbl_shrinks_the_mim_by_that_load``
       shows 10 fF more on RBL taking 9.9 fF off the MiM at the same least step (doc/mim-load.md); not built
       yet: the comparators in that sum and the compute bench after them (step 8)
   * - W2
     - With the write port on, the landed cell is symmetric, so a threshold shift grows one lobe of the
       half-selected cell's butterfly and shrinks the other. A central difference of the lesser lobe then
       sees SNM(+d) = SNM(-d) and reports about zero sensitivity, and the predicted sigma is about half the
       true one. The margin is overstated by 60 mV or more near the 150 mV target (tt, 1.62 V, 125 C), so a
       cell that the sizer passes can lose its data when half-selected on silicon.
     - high
     - The SNM of each lobe and its sigma are computed apart, and the sizer holds the lesser lobe less
       3 sigma. The prediction is compared once with a Monte Carlo run of the half-selected cell.
     - accuracy of the half-select sigma against the hsnm samples (``khurel lobes``, runs/accuracy-NAME.md),
       ``tests/test_predict_cell.py::test_least_lobe_difference_cancels_where_each_lobe_keeps_its_sigma``
     - run: the sizer's lobe sigma at tt, 1.62 V, 125 C was 46 mV against 20 mV from the difference of the
       lesser lobe, and the check lengthened the write access from 0.15 to 0.18 um (doc/write-driver.md)
   * - W5
     - The read bench raised the write wordline 0.1 ns after D and WE. D reaches the pull-down under WBL
       through the driver's own minimum inverter, and on the extracted col16 column at ss, 1.62 V, 125 C WBL
       was still at the supply when WWL rose and was down only 0.1 ns later, after WWL had fallen. The far
       row kept its old value and the next read 0 was read as a 1. The sizer's write bench had set D
       0.2 ns ahead and so hid it.
     - high
     - The sizer measures the bitline's fall from WE with D moving at the same time, at ss and fs, 1.62 V,
       both temperature edges, and records the write setup t_wset_ns (twice that fall). The benches raise
       WWL t_wset_ns after D and WE.
     - read bench at the seven corners and the twenty crossings of col16,
       ``tests/test_write_sizing.py::test_schedule_writes_a_zero_then_a_one``
     - run
   * - W3
     - The pattern test had no line in the CI budget. A March run on col16 with its half-select pass is about
       200 cycles in one transient, eleven times a compute run. Seven runs a configuration on two cores take
       about 7 min in col16 and 5 min in col32, more than the slack that the budget leaves
       (`Khurel: architecture`, section 8).
     - low
     - One extracted March run is timed, and the pattern test gets its own line in the budget. If the whole
       run then passes 60 min, the cycle times are cut to those of the sizing record, never the rows or the
       corners.
     - runs/ci-time.md with the march bench's share
     - run: one extracted col16 run of 208 cycles took 58 s on one core with the KLU solver and a 50 ps
       step (doc/pattern-test.md); in the CI run of commit 8ec5f6c the 14 march runs took about 6 min 43 s
       of 28 min 47 s on two cores (runs/ci-time.md)
   * - W4
     - Once the compute work was split, the ladder is drawn in step 7a, but its planted fault
       ladder_open_resistor was left in step 8. A planted fault must land with the part that it tests.
     - low
     - ladder_open_resistor lands with the ladder in step 7a and is caught by LVS.
     - faults check of ``signoff run signoff/col16.toml``
     - not built yet (step 7a)
