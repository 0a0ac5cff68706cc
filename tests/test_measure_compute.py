"""Compute measure tests."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from khurel.measure import compute

SRC = Path(__file__).parents[1] / "src"

VDD_V = 1.8

# Each compute sits in a 5 ns slot: PRE_N is high from 1 to 3 ns, RBL holds the slot's level from 2 ns to 3 ns
# and is sampled at 2.5 ns, and the raised cells are checked at 4.5 ns
SLOT_NS = 5.0
PRE_RISE_NS, PRE_FALL_NS, LEVEL_NS, SAMPLE_NS, CHECK_NS = 1.0, 3.0, 2.0, 2.5, 4.5
GRID_NS = 0.05

# Raised rows, and the bits that each compute finds in them
ROWS = (0, 2, 4)


def equal_levels(count=8, step_v=0.05):
    return [VDD_V - step_v * k for k in range(count + 1)]


def make_run(folder, levels, flips=(), counts=None, slots=None, log_levels=None, rows=ROWS, header=None):
    """Write run.log and compute.dat for hand-made levels, one compute a slot, with every raised row holding 1;
    flips lists (slot, row) whose Q falls to 0 after that slot's compute; slots sets how many slots the data reach.
    """
    folder.mkdir(parents=True, exist_ok=True)
    slots = len(levels) if slots is None else slots
    time = np.arange(0, slots * SLOT_NS + GRID_NS / 2, GRID_NS)
    rbl = np.full_like(time, VDD_V)
    pre_n = np.zeros_like(time)
    q = {row: np.full_like(time, VDD_V) for row in rows}
    for slot, level in enumerate(levels[:slots]):
        base = slot * SLOT_NS
        pre_n[(time >= base + PRE_RISE_NS) & (time <= base + PRE_FALL_NS)] = VDD_V
        rbl[(time >= base + LEVEL_NS) & (time <= base + PRE_FALL_NS)] = level
    for slot, row in flips:
        q[row][time >= slot * SLOT_NS + PRE_FALL_NS] = 0.0
    header = header or "time v(xcol.rbl) v(pre_n) " + " ".join(f"v(xcol.xarray.q[{row}])" for row in rows)
    lines = [f"{t * 1e-9:.6e} {r:.6e} {p:.6e} " + " ".join(f"{q[row][i]:.6e}" for row in rows)
             for i, (t, r, p) in enumerate(zip(time, rbl, pre_n))]
    (folder / "compute.dat").write_text(header + "\n" + "\n".join(lines) + "\n")
    log = [f"compute_level compute.dat {count} {count * SLOT_NS + SAMPLE_NS:.4f}" for count in range(len(levels))]
    if log_levels is not None:
        log = [log[index] for index in log_levels]
    log += [f"compute_state compute.dat {slot} {row} 1 {slot * SLOT_NS + CHECK_NS:.4f}" for slot in
            range(len(levels)) for row in rows]
    counts = len(levels) if counts is None else counts
    (folder / "run.log").write_text("Circuit: * compute\n" + f"compute_supply {VDD_V}\n"
                                    + f"compute_sequence {counts}\n" + "compute_rows " + " ".join(map(str, rows))
                                    + "\n" + "\n".join(log) + "\nNote: Simulation executed from .control section\n")
    return folder


def figures(folder):
    result, levels = compute.figures(folder)
    print(f"figures {result}, levels {levels}")
    return result, levels


# ---- step and INL ----

def test_equal_steps_give_no_inl(tmp_path):
    result, levels = figures(make_run(tmp_path, equal_levels()))
    assert result["step_min_mv"] == pytest.approx(50.0, abs=1e-6)
    assert result["inl_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert result["drop_mv"] == pytest.approx(400.0, abs=1e-6)
    assert levels == pytest.approx(equal_levels())


def test_one_short_step_is_the_least_and_bends_the_line(tmp_path):
    # Count 3's step is 20 mV instead of 50: every level from 3 on lies 30 mV higher
    levels = [level + (0.03 if k >= 3 else 0.0) for k, level in enumerate(equal_levels())]
    result, _ = figures(make_run(tmp_path, levels))
    assert result["step_min_mv"] == pytest.approx(20.0, abs=1e-6)
    # The line from 1.8 to 1.43 V has a mean step of 46.25 mV; count 3 lies 30 - 3 x 3.75 mV = 18.75 mV above it
    # at most, count 2 lies 7.5 mV below it, so the INL is 18.75 / 46.25 LSB
    assert result["inl_lsb"] == pytest.approx(18.75 / 46.25, abs=1e-6)


def test_a_bow_gives_its_middle_as_the_inl(tmp_path):
    # Steps that shrink as RBL falls, as when the stacks leave saturation: 60, 58, ..., 46 mV
    steps = [0.060 - 0.002 * k for k in range(8)]
    levels = [VDD_V - sum(steps[:k]) for k in range(9)]
    result, _ = figures(make_run(tmp_path, levels))
    lsb = sum(steps) / 8
    line = [VDD_V - lsb * k for k in range(9)]
    assert result["step_min_mv"] == pytest.approx(46.0, abs=1e-6)
    assert result["inl_lsb"] == pytest.approx(max(abs(a - b) for a, b in zip(levels, line)) / lsb, abs=1e-6)
    assert result["inl_lsb"] == pytest.approx(0.016 / lsb, abs=1e-6)


@pytest.mark.parametrize("order", ["short first", "short last"])
def test_unequal_steps_in_both_orders_hold_the_least(tmp_path, order):
    steps = [0.031, 0.05, 0.05, 0.05, 0.05, 0.05, 0.05, 0.045]
    if order == "short last":
        steps = steps[::-1]
    levels = [VDD_V - sum(steps[:k]) for k in range(9)]
    result, _ = figures(make_run(tmp_path, levels))
    assert result["step_min_mv"] == pytest.approx(31.0, abs=1e-6)


def test_a_step_just_under_the_limit_is_printed_as_it_is(tmp_path):
    levels = [level + (0.0201 if k >= 5 else 0.0) for k, level in enumerate(equal_levels())]
    result, _ = figures(make_run(tmp_path, levels))
    assert result["step_min_mv"] == pytest.approx(29.9, abs=1e-6)


def test_rising_levels_are_a_swapped_sense_and_fail(tmp_path):
    with pytest.raises(compute.ComputeDataError, match="swapped sense"):
        figures(make_run(tmp_path, equal_levels()[::-1]))


def test_fewer_than_nine_levels_fail(tmp_path):
    with pytest.raises(compute.ComputeDataError, match="8 compute_level lines of the 9 counts"):
        figures(make_run(tmp_path, equal_levels(), log_levels=range(8)))


def test_a_waveform_that_stops_short_fails(tmp_path):
    with pytest.raises(compute.ComputeDataError, match="outside the waveform"):
        figures(make_run(tmp_path, equal_levels(), slots=6))


def test_a_level_sampled_while_precharging_fails(tmp_path):
    run = make_run(tmp_path, equal_levels())
    log = (run / "run.log").read_text().replace("compute_level compute.dat 4 22.5000",
                                                "compute_level compute.dat 4 24.0000")
    (run / "run.log").write_text(log)
    with pytest.raises(compute.ComputeDataError, match="PRE_N is"):
        figures(run)


def test_levels_out_of_order_fail(tmp_path):
    run = make_run(tmp_path, equal_levels())
    log = (run / "run.log").read_text().replace("compute_level compute.dat 4 ", "compute_level compute.dat 5 ")
    (run / "run.log").write_text(log)
    with pytest.raises(compute.ComputeDataError, match="does not follow"):
        figures(run)


# ---- raised cells ----

def test_a_raised_cell_that_flips_voids_the_run(tmp_path):
    # The cell stays flipped, so the checks of cycles 7 and 8 both find it
    with pytest.raises(compute.ComputeDataError, match="2 raised cells flipped, the first cycle 7, row 2"):
        figures(make_run(tmp_path, equal_levels(), flips=[(7, 2)]))


def test_a_cell_that_flips_after_the_last_check_is_not_seen(tmp_path):
    # The check of each cycle is at 4.5 ns into its slot; a flip in the last slot after it is not a raised
    # cell's flip in any compute that the log names
    result, _ = figures(make_run(tmp_path, equal_levels(), flips=[(9, 2)]))
    assert result["step_min_mv"] == pytest.approx(50.0, abs=1e-6)


def test_a_state_of_a_row_not_on_the_rows_line_fails(tmp_path):
    with pytest.raises(compute.ComputeDataError, match="row 4 is not on the compute_rows line"):
        run = make_run(tmp_path, equal_levels())
        log = (run / "run.log").read_text().replace("compute_rows 0 2 4", "compute_rows 0 2 6")
        (run / "run.log").write_text(log)
        figures(run)


# ---- garbled or missing input ----

@pytest.mark.parametrize("change, match", [
    (("compute_supply 1.8", "compute_supply nan"), "not finite"),
    (("compute_supply 1.8\n", ""), "no compute_supply line"),
    (("compute_sequence 9", "compute_sequence nine"), "not a whole number"),
    (("compute_sequence 9", "compute_sequence 2"), "fewer than two steps"),
    (("compute_rows 0 2 4", "compute_rows"), "names no row"),
    (("compute_rows 0 2 4", "compute_rows 0 2 2"), "names a row twice"),
    (("compute_level compute.dat 0 2.5000", "compute_level ../compute.dat 0 2.5000"), "not a file name"),
    (("compute_level compute.dat 0 2.5000", "compute_level compute.dat 0 -2.5"), "not after the start"),
    (("compute_state compute.dat 0 0 1", "compute_state compute.dat 0 0 2"), "BIT '2'"),
    (("Circuit: * compute", "compute_surprise 1"), "none of"),
])
def test_a_garbled_log_fails(tmp_path, change, match):
    run = make_run(tmp_path, equal_levels())
    log = (run / "run.log").read_text()
    assert change[0] in log
    (run / "run.log").write_text(log.replace(change[0], change[1], 1))
    with pytest.raises(compute.ComputeDataError, match=match):
        figures(run)


def test_a_garbled_waveform_fails(tmp_path):
    run = make_run(tmp_path, equal_levels())
    lines = (run / "compute.dat").read_text().splitlines()
    lines[10] = lines[10].rsplit(" ", 1)[0]
    (run / "compute.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(compute.ComputeDataError, match="fields, expected 6"):
        figures(run)


def test_a_missing_log_or_waveform_fails(tmp_path):
    with pytest.raises(compute.ComputeDataError, match="no such file"):
        figures(tmp_path)
    run = make_run(tmp_path / "run", equal_levels())
    (run / "compute.dat").unlink()
    with pytest.raises(compute.ComputeDataError):
        figures(run)


def test_main_prints_the_figures_and_fails_on_a_void_run(tmp_path):
    run = make_run(tmp_path / "good", equal_levels())
    done = subprocess.run([sys.executable, "-m", "khurel.measure.compute", str(run)], capture_output=True, text=True,
                          env={"PYTHONPATH": str(SRC)})
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert "step_min_mv = 50.0000" in done.stdout and "inl_lsb = 0.0000" in done.stdout
    bad = make_run(tmp_path / "bad", equal_levels(), flips=[(3, 0)])
    done = subprocess.run([sys.executable, "-m", "khurel.measure.compute", str(bad)], capture_output=True, text=True,
                          env={"PYTHONPATH": str(SRC)})
    print(done.stdout, done.stderr)
    assert done.returncode == 1 and "flipped" in done.stderr and "step_min_mv" not in done.stdout
