"""Pattern test measure tests."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from khurel.measure import march

SRC = Path(__file__).parents[1] / "src"

VDD_V = 1.8
HALF_V = VDD_V / 2

# Each read sits in a 4 ns slot: SE is high from 1 to 3 ns and DOUT is sampled at 2.5 ns
SLOT_NS = 4.0
SE_RISE_NS, SE_FALL_NS, SAMPLE_NS = 1.0, 3.0, 2.5
GRID_NS = 0.05

HEADER = "time v(dout) v(se)"


def reads_of(bits, phases=None):
    """Reads as (step, phase, row, expected bit, DOUT at the sample in V), DOUT on the right rail."""
    phases = phases or ["march"] * len(bits)
    return [(2 * index + 1, phase, index % 4, bit, VDD_V * bit) for index, (bit, phase) in
            enumerate(zip(bits, phases))]


def make_run(folder, reads, expected=None, slots=None, log_reads=None, header=HEADER):
    """Write run.log and march.dat for hand-made reads; slots sets how many slots the data reach."""
    folder.mkdir(parents=True, exist_ok=True)
    slots = len(reads) if slots is None else slots
    time = np.arange(0, slots * SLOT_NS + GRID_NS / 2, GRID_NS)
    dout = np.zeros_like(time)
    se = np.zeros_like(time)
    for slot, (_, _, _, _, level) in enumerate(reads):
        inside = (time >= slot * SLOT_NS + SE_RISE_NS) & (time <= slot * SLOT_NS + SE_FALL_NS)
        se[inside] = VDD_V
        dout[inside] = level
    rows = "\n".join(f"{t * 1e-9:.6e} {d:.6e} {s:.6e}" for t, d, s in zip(time, dout, se))
    (folder / "march.dat").write_text(f"{header}\n{rows}\n")
    lines = [f"march_read march.dat {step} {phase} {row} {bit} {slot * SLOT_NS + SAMPLE_NS:.4f}"
             for slot, (step, phase, row, bit, _) in enumerate(reads)]
    if log_reads is not None:
        lines = [lines[index] for index in log_reads]
    count = len(reads) if expected is None else expected
    (folder / "run.log").write_text("Circuit: * march\n" + f"march_supply {VDD_V}\n" + f"march_sequence {count}\n"
                                    + "\n".join(lines) + "\nNote: Simulation executed from .control section\n")
    return folder


def figures(folder):
    result, wrong = march.figures(folder)
    print(f"figures {result}, wrong {[read.label for read, _ in wrong]}")
    return result, wrong


# ---- counting ----

def test_every_read_right_gives_no_error(tmp_path):
    result, wrong = figures(make_run(tmp_path, reads_of([0, 1, 1, 0, 0, 1])))
    assert result == {"errors": 0, "reads": 6, "errors_march": 0, "errors_half_select": 0} and not wrong


@pytest.mark.parametrize("position", [0, 3])
def test_one_wrong_bit_is_one_error(tmp_path, position):
    reads = reads_of([0, 1, 1, 0])
    step, phase, row, bit, _ = reads[position]
    reads[position] = (step, phase, row, bit, VDD_V * (1 - bit))
    result, wrong = figures(make_run(tmp_path, reads))
    assert result["errors"] == 1 and result["reads"] == 4
    assert [read.step for read, _ in wrong] == [step]


def test_errors_split_by_phase(tmp_path):
    reads = reads_of([0, 1, 0, 1], ["march", "march", "half_select", "half_select"])
    reads = [(step, phase, row, bit, VDD_V * (1 - bit) if index != 1 else VDD_V * bit)
             for index, (step, phase, row, bit, _) in enumerate(reads)]
    result, _ = figures(make_run(tmp_path, reads))
    assert (result["errors"], result["errors_march"], result["errors_half_select"]) == (3, 1, 2)


@pytest.mark.parametrize("bit, offset_v, errors", [(1, 0.001, 0), (1, -0.001, 1), (0, -0.001, 0), (0, 0.001, 1),
                                                   (1, 0.0, 1), (0, 0.0, 1)])
def test_half_swing_decides_a_read(tmp_path, bit, offset_v, errors):
    step, phase, row, _, _ = reads_of([bit])[0]
    result, _ = figures(make_run(tmp_path, [(step, phase, row, bit, HALF_V + offset_v)]))
    assert result["errors"] == errors


# ---- void runs ----

def test_fewer_read_lines_than_the_sequence_fails(tmp_path):
    folder = make_run(tmp_path, reads_of([0, 1, 0]), log_reads=[0, 2])
    with pytest.raises(march.MarchDataError, match="2 reads found of the 3"):
        figures(folder)


def test_a_sequence_longer_than_its_reads_fails(tmp_path):
    with pytest.raises(march.MarchDataError, match="3 reads found of the 4"):
        figures(make_run(tmp_path, reads_of([0, 1, 0]), expected=4))


def test_more_read_lines_than_the_sequence_fails(tmp_path):
    with pytest.raises(march.MarchDataError, match="3 march_read lines, but the sequence holds 2"):
        figures(make_run(tmp_path, reads_of([0, 1, 0]), expected=2))


def test_data_that_stop_short_fail(tmp_path):
    folder = make_run(tmp_path, reads_of([0, 1, 0, 1]), slots=2)
    with pytest.raises(march.MarchDataError, match="2 reads found of the 4.*void"):
        figures(folder)


def test_a_sample_with_se_low_fails(tmp_path):
    folder = make_run(tmp_path, reads_of([0, 1]))
    log = folder / "run.log"
    log.write_text(log.read_text().replace(" 2.5000\n", " 0.5000\n"))
    with pytest.raises(march.MarchDataError, match="SE is 0 V"):
        figures(folder)


def test_reads_out_of_order_fail(tmp_path):
    folder = make_run(tmp_path, reads_of([0, 1]))
    lines = (folder / "run.log").read_text().splitlines()
    first, second = (index for index, line in enumerate(lines) if line.startswith("march_read"))
    lines[first], lines[second] = lines[second], lines[first]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(march.MarchDataError, match="does not follow"):
        figures(folder)


# ---- garbled or missing input ----

@pytest.mark.parametrize("missing", ["run.log", "march.dat"])
def test_a_missing_file_fails(tmp_path, missing):
    folder = make_run(tmp_path, reads_of([0, 1]))
    (folder / missing).unlink()
    with pytest.raises(march.MarchDataError, match="no such file"):
        figures(folder)


@pytest.mark.parametrize("old, new, message", [
    ("march_supply 1.8", "march_supply nan", "not finite"),
    ("march_supply 1.8", "march_supply 0", "not above 0 V"),
    ("march_sequence 2", "march_sequence two", "not a whole number"),
    ("march_sequence 2", "march_sequence 0", "holds no read"),
    ("march_sequence 2", "", "no march_sequence line"),
    ("march_supply 1.8", "march_supply 1.8\nmarch_supply 1.8", "second march_supply"),
    (" 1 march 0 0 ", " 1 march 0 2 ", "BIT '2'"),
    (" 1 march 0 0 ", " 1 marsh 0 0 ", "PHASE 'marsh'"),
    (" 1 march 0 0 ", " 1 march 0 ", "has 6 fields"),
    (" 1 march 0 0 ", " one march 0 0 ", "STEP 'one'"),
    ("march_read march.dat 1", "march_read ../march.dat 1", "not a file name"),
    ("march_read march.dat 1", "march_reads march.dat 1", "none of"),
])
def test_a_garbled_log_fails(tmp_path, old, new, message):
    folder = make_run(tmp_path, reads_of([0, 1]))
    log = folder / "run.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new, 1))
    with pytest.raises(march.MarchDataError, match=message):
        figures(folder)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("\n0.000000e+00 ", "\nzero ", 1), "not a number"),
    (lambda text: text.split("\n", 1)[1], "header of vector names"),
    (lambda text: text.replace(" 0.000000e+00\n", "\n", 1), "2 fields, expected 3"),
    (lambda text: "", "empty file"),
])
def test_a_garbled_waveform_fails(tmp_path, change, message):
    folder = make_run(tmp_path, reads_of([0, 1]))
    data = folder / "march.dat"
    data.write_text(change(data.read_text()))
    with pytest.raises(march.MarchDataError, match=message):
        figures(folder)


# ---- the command ----

def run_main(*args):
    return subprocess.run([sys.executable, "-m", "khurel.measure.march", *map(str, args)], capture_output=True,
                          text=True, env={"PYTHONPATH": str(SRC)})


def test_main_prints_the_figures_and_names_each_wrong_read(tmp_path):
    reads = reads_of([0, 1])
    step, phase, row, bit, _ = reads[1]
    reads[1] = (step, phase, row, bit, 0.0)
    done = run_main(make_run(tmp_path, reads))
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["errors = 1", "reads = 2", "errors_march = 1", "errors_half_select = 0"]
    assert "wrong read: step 3 (march, row 1, read 1)" in done.stderr


def test_main_fails_on_a_void_run(tmp_path):
    done = run_main(make_run(tmp_path, reads_of([0, 1]), expected=3))
    print(done.stderr)
    assert done.returncode == 1 and not done.stdout and "void" in done.stderr
