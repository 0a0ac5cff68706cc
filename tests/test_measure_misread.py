"""Column misread count tests."""

import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from khurel.measure import misread

SRC = Path(__file__).parents[1] / "src"

VDD_V = 1.8
HALF_V = VDD_V / 2
TENTH_V = VDD_V / 10

# Cycle times from the start of a 10 ns slot (ns)
SLOT_NS = 10.0
T0, T_SE, T_END, T1 = 1.0, 3.0, 6.0, 9.0

# SE falls from T_END + 0.2 to T_END + 0.4, so it crosses 0.9 VDD at T_END + 0.22. The nodes settle to their
# sampled values by T_END + 0.2 and hold them until T_END + 0.24, then move to their values after the sample,
# which they hold until T1 - 0.3.
SAMPLE_NS = T_END + 0.22

# Sample on a 0.07 ns grid offset from the cycle times. Every breakpoint lies on a 0.1 ns step, which this grid
# never meets, so no sample falls within rounding of a breakpoint.
GRID_NS = 0.07
GRID_OFFSET_NS = 0.013

FILE = "misread.dat"
HEADER = "time v(se) v(xcol.sa_out) v(xcol.sa_outb) v(dout)"
NODES = ("sa_out", "sa_outb", "dout")
BASE = {"se": 0.0, "sa_out": VDD_V, "sa_outb": VDD_V, "dout": 0.0}

LOG_HEAD = ["Circuit: * misread: repeated reads of zs_column", "",
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", ""]
LOG_TAIL = ["No. of Data Rows : 2904", "Note: Simulation executed from .control section"]

# Log lines of the supply and of the first two reads, after the head
SUPPLY_LINE = len(LOG_HEAD) + 1
FIRST_READ_LINE = SUPPLY_LINE + 1


@dataclass
class Spec:
    """One hand-made read: its bit, row, and node voltages (V) that differ from a right read, at the sample and,
    where the nodes move after T_END, at T_END."""

    bit: int
    row: int = 0
    nodes: dict | None = None
    at_end: dict | None = None
    after: dict | None = None


def levels(bit, changes=None):
    """Node voltages of a right read of bit, with changes by node."""
    return {"sa_out": VDD_V * bit, "sa_outb": VDD_V * (1 - bit), "dout": VDD_V * bit, **(changes or {})}


def waves(spec, slot):
    """Breakpoints (ns, V) of every column but time for one read in its slot."""
    s = slot * SLOT_NS
    points = {"se": [(s + T_SE + 0.1, 0.0), (s + T_SE + 0.2, VDD_V), (s + T_END + 0.2, VDD_V),
                     (s + T_END + 0.4, 0.0)]}
    sample = levels(spec.bit, spec.nodes)
    end = {**sample, **(spec.at_end or {})}
    after = {**sample, **(spec.after or {})}
    for node in NODES:
        points[node] = [(s + T0, BASE[node]), (s + T_SE + 0.3, end[node]), (s + T_END, end[node]),
                        (s + T_END + 0.2, sample[node]), (s + T_END + 0.24, sample[node]),
                        (s + T_END + 0.3, after[node]), (s + T1 - 0.3, after[node]), (s + T1 - 0.1, BASE[node])]
    return points


def table(specs):
    """Return the rows of one file holding specs, slot by slot."""
    points = {name: [] for name in BASE}
    for slot, spec in enumerate(specs):
        for name, found in waves(spec, slot).items():
            points[name] += found

    # Sample on the grid and at every breakpoint
    breaks = [time for found in points.values() for time, _ in found]
    time_ns = np.union1d(np.arange(GRID_OFFSET_NS, SLOT_NS * len(specs), GRID_NS), [0.0, *breaks])
    columns = [time_ns * 1e-9]
    for name, found in points.items():
        times, volts = zip(*sorted(found))
        columns.append(np.interp(time_ns, times, volts))
    return np.column_stack(columns)


def table_text(specs):
    # Write every digit, so that a node set exactly to half swing or to the DOUT band edge stays there
    rows = table(specs)
    return HEADER + "\n" + "\n".join(" ".join(f"{value:.17g}" for value in row) for row in rows) + "\n"


def read_line(name, spec, slot):
    times = " ".join(f"{slot * SLOT_NS + time:.4f}" for time in (T0, T_SE, T_END, T1))
    return f"misread_read {name} {spec.row} {spec.bit} {times}"


def bench(folder, files, lines=None):
    """Write a run folder of the reads in files ({file: [Spec]}); lines edits the misread lines of the log."""
    folder.mkdir(parents=True, exist_ok=True)
    made = [f"misread_supply {VDD_V:g}"]
    for name, specs in files.items():
        (folder / name).write_text(table_text(specs))
        made += [read_line(name, spec, slot) for slot, spec in enumerate(specs)]
    made = made if lines is None else lines(made)
    (folder / misread.FILE_LOG).write_text("\n".join(LOG_HEAD + made + LOG_TAIL) + "\n")
    return folder


def run_main(capsys, folder, check):
    """Run main on a folder, report the check and its result, and return (exit code, figures, stderr)."""
    code = misread.main([str(folder)])
    out, err = capsys.readouterr()
    first = (out or err).strip().splitlines()
    print(f"{check}: exit {code}, {first[0] if first else ''}")
    found = dict(line.split(" = ") for line in out.splitlines())
    return code, found, err


def count(capsys, folder, check):
    code, found, err = run_main(capsys, folder, check)
    assert code == 0, err
    assert list(found) == ["wrong_reads", "reads_checked", "worst_dout_margin_mv"]
    assert len(err.splitlines()) == int(found["wrong_reads"])
    return found, err


def assert_fails_naming(capsys, folder, check, words):
    code, found, err = run_main(capsys, folder, check)
    assert code == 1 and found == {}
    assert err.startswith("khurel.measure.misread: ") and err.count("\n") == 1, err
    assert words in err, err


# Counts

def test_right_reads_count_nothing(capsys, tmp_path):
    found, _ = count(capsys, bench(tmp_path, {FILE: [Spec(1), Spec(0)]}), "right read 1 and read 0")
    assert found == {"wrong_reads": "0", "reads_checked": "2", "worst_dout_margin_mv": "180.00"}


@pytest.mark.parametrize("node", NODES)
@pytest.mark.parametrize("bit", (0, 1))
def test_node_on_the_wrong_side(capsys, tmp_path, bit, node):
    specs = [Spec(1 - bit), Spec(bit, row=5, nodes={node: levels(1 - bit)[node]})]
    found, err = count(capsys, bench(tmp_path, {FILE: specs}), f"read {bit}, {node} on the wrong rail")
    assert found["wrong_reads"] == "1"
    assert f"wrong read: {FILE} row 5 read {bit} at {SLOT_NS + SAMPLE_NS:.4f} ns, " in err


@pytest.mark.parametrize("offset_v, wrong", [(0.0, "1"), (0.001, "0")])
@pytest.mark.parametrize("node", ("sa_out", "sa_outb"))
@pytest.mark.parametrize("bit", (0, 1))
def test_node_at_half_swing_is_wrong(capsys, tmp_path, bit, node, offset_v, wrong):
    side = 1 if levels(bit)[node] > HALF_V else -1
    specs = [Spec(bit, nodes={node: HALF_V + side * offset_v})]
    found, _ = count(capsys, bench(tmp_path, {FILE: specs}), f"read {bit}, {node} {offset_v:g} V off half swing")
    assert found["wrong_reads"] == wrong


@pytest.mark.parametrize("off_v, wrong, margin", [(TENTH_V - 0.001, "0", "1.00"), (TENTH_V, "0", "0.00"),
                                                  (TENTH_V + 0.001, "1", "-1.00")])
@pytest.mark.parametrize("bit", (0, 1))
def test_dout_band_is_a_tenth_of_the_supply(capsys, tmp_path, bit, off_v, wrong, margin):
    dout_v = VDD_V - off_v if bit == 1 else off_v
    found, _ = count(capsys, bench(tmp_path, {FILE: [Spec(bit, nodes={"dout": dout_v})]}),
                     f"read {bit}, DOUT {off_v * 1e3:g} mV off its rail")
    assert found["wrong_reads"] == wrong
    assert found["worst_dout_margin_mv"] == margin


READ1_130MV = Spec(1, nodes={"dout": VDD_V - 0.05})
READ0_80MV = Spec(0, nodes={"dout": 0.10})


@pytest.mark.parametrize("specs", [[READ1_130MV, READ0_80MV], [READ0_80MV, READ1_130MV]])
def test_worst_margin_is_the_least(capsys, tmp_path, specs):
    found, _ = count(capsys, bench(tmp_path, {FILE: specs}), f"DOUT margins, read {specs[0].bit} first")
    assert found == {"wrong_reads": "0", "reads_checked": "2", "worst_dout_margin_mv": "80.00"}


def test_two_files_in_one_run(capsys, tmp_path):
    files = {"misread_a.dat": [Spec(1), Spec(0)],
             "misread_b.dat": [Spec(0, row=3), Spec(1, row=3, nodes={"sa_out": 0.2})]}
    found, err = count(capsys, bench(tmp_path, files), "two files, one wrong read in the second")
    assert found["wrong_reads"] == "1" and found["reads_checked"] == "4"
    assert "misread_b.dat row 3 read 1" in err


@pytest.mark.parametrize("spec, wrong, shown", [
    (Spec(1, at_end=levels(0)), "0", None),
    (Spec(1, nodes=levels(0), at_end=levels(1)), "1", "SA_OUT 0 V, SA_OUTB 1.8 V, DOUT 0 V"),
    (Spec(0, after=levels(1)), "0", None),
    (Spec(0, nodes=levels(1), after=levels(0)), "1", "SA_OUT 1.8 V, SA_OUTB 0 V, DOUT 1.8 V"),
])
def test_sample_is_taken_as_se_starts_to_fall(capsys, tmp_path, spec, wrong, shown):
    # The nodes at T_END and after the sample, where SE has passed 0.9 VDD, say the other value
    found, err = count(capsys, bench(tmp_path, {FILE: [Spec(0), spec]}),
                       f"nodes {'right' if wrong == '0' else 'wrong'} where SE starts to fall")
    assert found["wrong_reads"] == wrong
    if shown:
        assert f"at {SLOT_NS + SAMPLE_NS:.4f} ns, {shown}" in err


# Faults in the log

def edit_read(index, position, value):
    """Replace one field of the misread_read line at index among the misread lines."""
    def edit(lines):
        fields = lines[index].split()
        fields[position] = value
        return lines[:index] + [" ".join(fields)] + lines[index + 1:]
    return edit


LOG_FAULTS = {
    "no misread_supply line": (lambda lines: lines[1:], "run.log: no misread_supply line"),
    "two misread_supply lines": (lambda lines: lines + lines[:1],
                                 f"line {SUPPLY_LINE + 3}: second misread_supply line"),
    "misread_supply with two values": (lambda lines: ["misread_supply 1.8 1.6"] + lines[1:],
                                       f"line {SUPPLY_LINE}: misread_supply has 3 fields, expected 2"),
    "misread_supply nan": (lambda lines: ["misread_supply nan"] + lines[1:], "'nan' is not finite"),
    "misread_supply word": (lambda lines: ["misread_supply 1.8V"] + lines[1:], "'1.8V' is not a number"),
    "misread_supply zero": (lambda lines: ["misread_supply 0"] + lines[1:], "VDD 0 V is not above 0 V"),
    "no misread_read line": (lambda lines: lines[:1], "run.log: no misread_read line"),
    "unknown tag": (lambda lines: lines + ["misread_cycle misread.dat 0 1 1 3 6 9"],
                    f"line {SUPPLY_LINE + 3}: 'misread_cycle' is neither"),
    "misread_read with seven fields": (lambda lines: lines[:1] + [lines[1].rsplit(" ", 1)[0]] + lines[2:],
                                       f"line {FIRST_READ_LINE}: misread_read has 7 fields, expected 8"),
    "misread_read with nine fields": (lambda lines: lines + [lines[1] + " 9.5"], "9 fields, expected 8"),
    "row negative": (edit_read(1, 2, "-1"), "ROW '-1' is not a whole number"),
    "row fraction": (edit_read(2, 2, "1.5"), f"line {FIRST_READ_LINE + 1}: ROW '1.5' is not a whole number"),
    "bit 2": (edit_read(1, 3, "2"), "BIT '2' is not 0 or 1"),
    "file path": (edit_read(1, 1, "../misread.dat"), "FILE '../misread.dat' is not a file name"),
    "time inf": (edit_read(2, 7, "inf"), "'inf' is not finite"),
    "time not a number": (edit_read(1, 5, "3.0.0"), "'3.0.0' is not a number"),
    "T_SE equal to T0": (edit_read(1, 5, "1.0000"), "do not increase"),
    "T1 before T_END": (edit_read(2, 7, "15.0000"), "do not increase"),
    "window past the data": (edit_read(2, 7, "25.0000"), "lies outside the data"),
    "no SE fall before T1": (edit_read(1, 7, f"{SAMPLE_NS - 0.05:.4f}"),
                             f"{FILE}: row 0 read 1 (run.log line {FIRST_READ_LINE}): SE never falls"),
}


@pytest.mark.parametrize("fault", LOG_FAULTS)
def test_log_fault_fails(capsys, tmp_path, fault):
    lines, words = LOG_FAULTS[fault]
    assert_fails_naming(capsys, bench(tmp_path, {FILE: [Spec(1), Spec(0)]}, lines), fault, words)


def test_missing_log_fails(capsys, tmp_path):
    (bench(tmp_path, {FILE: [Spec(1)]}) / misread.FILE_LOG).unlink()
    assert_fails_naming(capsys, tmp_path, "missing run.log", "run.log: no such file")


def test_empty_log_fails(capsys, tmp_path):
    (bench(tmp_path, {FILE: [Spec(1)]}) / misread.FILE_LOG).write_text("\n\n")
    assert_fails_naming(capsys, tmp_path, "empty run.log", "run.log: empty file")


# Faults in the data

def data_faults():
    lines = table_text([Spec(1), Spec(0)]).splitlines()

    def with_line(index, fields):
        return "\n".join(lines[:index] + [" ".join(fields)] + lines[index + 1:]) + "\n"

    row = lines[40].split()
    return {
        "empty file": ("", f"{FILE}: empty file"),
        "no header": ("\n".join(lines[1:]) + "\n", "line 1: expected a header"),
        "header only": (HEADER + "\n", "0 data rows after the header"),
        "one row": ("\n".join(lines[:2]) + "\n", "1 data rows after the header"),
        "row with nan": (with_line(40, row[:2] + ["nan"] + row[3:]), "line 41: 'nan' is not finite"),
        "row with a word": (with_line(40, row[:4] + ["v(dout)"] + row[5:]), "'v(dout)' is not a number"),
        "row with 4 fields": (with_line(40, row[:-1]), "line 41: 4 fields, expected 5"),
        "row with 6 fields": (with_line(40, row + ["0"]), "6 fields, expected 5"),
        "time repeated": (with_line(40, lines[39].split()[:1] + row[1:]), "line 41: time does not increase"),
    }


DATA_FAULTS = data_faults()


@pytest.mark.parametrize("fault", DATA_FAULTS)
def test_data_fault_fails(capsys, tmp_path, fault):
    text, words = DATA_FAULTS[fault]
    (bench(tmp_path, {FILE: [Spec(1), Spec(0)]}) / FILE).write_text(text)
    assert_fails_naming(capsys, tmp_path, fault, words)


def test_missing_data_file_fails(capsys, tmp_path):
    files = {"misread_a.dat": [Spec(1)], "misread_b.dat": [Spec(0)]}
    (bench(tmp_path, files) / "misread_b.dat").unlink()
    assert_fails_naming(capsys, tmp_path, "missing misread_b.dat", "misread_b.dat: no such file")


# Post step

def test_two_arguments_are_a_usage_error(capsys):
    code = misread.main(["a", "b"])
    out, err = capsys.readouterr()
    print(f"two folders: exit {code}")
    assert code == 2 and out == "" and "usage" in err


def test_module_runs_as_the_signoff_post_step(tmp_path):
    # Run from another folder, so that only SIGNOFF_DIR can lead to the run
    folder = bench(tmp_path / "run", {FILE: [Spec(1), Spec(0, nodes={"sa_outb": 0.5})]})
    env = dict(os.environ, PYTHONPATH=str(SRC), SIGNOFF_DIR=str(folder))
    run = subprocess.run([sys.executable, "-m", "khurel.measure.misread"], env=env, cwd=tmp_path,
                         capture_output=True, text=True)
    print(f"python3 -m khurel.measure.misread: exit {run.returncode}, {run.stdout.splitlines()[:1]}")
    assert run.returncode == 0, run.stderr
    assert run.stdout == "wrong_reads = 1\nreads_checked = 2\nworst_dout_margin_mv = 180.00\n"
    assert run.stderr.startswith("khurel.measure.misread: wrong read: misread.dat row 0 read 0 at "
                                 f"{SLOT_NS + SAMPLE_NS:.4f} ns")
