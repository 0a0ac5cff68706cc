"""Column read access and energy tests."""

import os
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest

from khurel import ngspice
from khurel.measure import read
from khurel.ngspice import Job

SRC = Path(__file__).parents[1] / "src"
PDK = Path(os.environ.get("PDK_ROOT", "")) / "sky130A"

# A VDRV apart from VDD, so that a swapped supply shows
VDD_V = 1.8
VDRV_V = 1.6
HALF_V = VDD_V / 2

# Cycle times from the start of a 10 ns slot (ns)
SLOT_NS = 10.0
T0, T_RWL, T_SE, T_END, T1 = 1.0, 2.0, 4.0, 6.0, 9.0

# Pin edges come 0.1 ns after their commands and take 0.1 ns, so each crosses half swing 0.15 ns after it
EDGE_NS = 0.1
RWL_HALF = T_RWL + 0.15
# SE leaves ground on its 0.1 ns ramp from T_SE + 0.1
SE_START = T_SE + 0.1 + 0.1 * read.SE_START_V / VDD_V

# Sample on a 0.07 ns grid offset from the cycle times, so that T0 and T1 fall between samples
GRID_NS = 0.07
GRID_OFFSET_NS = 0.013

# Pin current pulses, 0.2 ns at full height with 0.02 ns ramps, each followed by a discharge pulse three times as
# large that must count nothing
PULSE_NS = 0.2
RAMP_NS = 0.02
DISCHARGE = -3.0

# Reads by the file that holds them and their slot, as the bench writes them
FILES = {"read_bg1.dat": (("far", 0), ("near", 0)), "read_bg0.dat": (("far", 1), ("near", 1))}

LOG_HEAD = """\
Circuit: * read: access time and read energy of zs_column

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 8004
"""

# Columns in the bench's order, as ngspice names them
HEADER = ("time v(pre_n) v(se) v(rwl_far) v(rwl_near) v(xcol.sa_out) v(xcol.sa_outb) v(xcol.rbl) v(xcol.hi) "
          "v(dout) i(vvdd) i(vvdrv) i(vi_pre_n) i(vi_se) i(vi_rwl_far) i(vi_rwl_near)")


@dataclass(frozen=True)
class Spec:
    """One hand-made read: its timing, currents (uA, positive while delivered) and swings."""

    row: str
    bit: int
    access_ns: float = 2.5
    column_ua: float = 10.0
    drivers_ua: float = 20.0
    pre_n_ua: float = 100.0
    se_ua: float = 50.0
    rwl_ua: float = 80.0
    se_mv: float = 300.0
    drop_mv: float = 400.0
    falls: tuple | None = None
    dip_ns: float = 0.0
    rises_back: bool = False
    short_mv: float = 0.0
    dout_high: bool | None = None
    rwl_rises: bool = True
    se_rises: bool = True


def default_specs(**changes):
    """Four reads, changed by {kind: {field: value}} with kinds like 'far0'."""
    specs = {}
    for row in read.ROWS:
        for bit in read.BITS:
            specs[f"{row}{bit}"] = replace(Spec(row, bit), **changes.get(f"{row}{bit}", {}))
    return specs


def add_pulse(points, start, height):
    points += [(start, 0.0), (start + RAMP_NS, height), (start + PULSE_NS, height), (start + PULSE_NS + RAMP_NS, 0.0)]


def waves(spec, slot):
    """Breakpoints (ns, value) of every column of one read in its slot, currents in A."""
    s = slot * SLOT_NS
    points = {name: [] for name in read.COLUMNS[1:]}

    # Drive the pins
    points["pre_n"] += [(s + T0 + 0.1, 0.0), (s + T0 + 0.2, VDD_V), (s + T_END + 0.1, VDD_V), (s + T_END + 0.2, 0.0)]
    if spec.se_rises:
        points["se"] += [(s + T_SE + 0.1, 0.0), (s + T_SE + 0.2, VDD_V), (s + T_END + 0.1, VDD_V),
                         (s + T_END + 0.2, 0.0)]
    if spec.rwl_rises:
        points[f"rwl_{spec.row}"] += [(s + T_RWL + 0.1, 0.0), (s + T_RWL + 0.2, VDD_V), (s + T_SE + 0.5, VDD_V),
                                      (s + T_SE + 0.6, 0.0)]

    # Fall the latch nodes, the falling one first by the SE swing and through half swing at the access time
    fall_ns = s + RWL_HALF + spec.access_ns
    falls = spec.falls if spec.falls is not None else (("sa_out",) if spec.bit == 0 else ("sa_outb",))
    for node in falls:
        back_ns = fall_ns + 0.3 if spec.rises_back else s + T_END + 0.3
        points[node] += [(s + T_SE, VDD_V), (s + SE_START, VDD_V - spec.se_mv / 1e3), (fall_ns, HALF_V),
                         (fall_ns + 0.1, 0.0), (back_ns, 0.0), (back_ns + 0.1, VDD_V)]

    # Dip the holding node through half swing and bring it back above half swing dip_ns after the fall
    if spec.dip_ns:
        holding = "sa_outb" if spec.bit == 0 else "sa_out"
        points[holding] += [(s + T_SE, VDD_V), (fall_ns, HALF_V - 0.2), (fall_ns + spec.dip_ns - 0.05, HALF_V - 0.1),
                            (fall_ns + spec.dip_ns + 0.05, HALF_V + 0.1), (fall_ns + spec.dip_ns + 0.2, VDD_V)]

    # Set DOUT and the bitline
    if spec.dout_high if spec.dout_high is not None else spec.bit == 1:
        points["dout"] += [(fall_ns, 0.0), (fall_ns + 0.1, VDD_V), (s + T_END + 0.5, VDD_V), (s + T_END + 0.6, 0.0)]
    low_v = VDD_V - spec.drop_mv / 1e3 if spec.bit == 1 else VDD_V - spec.se_mv / 1e3
    low_at = s + T_RWL + 1.5 if spec.bit == 1 else s + SE_START
    points["rbl"] += [(s + RWL_HALF, VDD_V), (low_at, low_v), (s + T_END + 0.2, low_v),
                      (s + T_END + 0.5, VDD_V - spec.short_mv / 1e3), (s + T1 + 0.5, VDD_V - spec.short_mv / 1e3),
                      (s + T1 + 0.6, VDD_V)]

    # Draw the supplies, flat over the whole window
    points["i_vdd"] += [(s + 0.4, -spec.column_ua * 1e-6), (s + 9.6, -spec.column_ua * 1e-6)]
    points["i_vdrv"] += [(s + 0.4, -spec.drivers_ua * 1e-6), (s + 9.6, -spec.drivers_ua * 1e-6)]

    # Charge and discharge the pins, with a large pulse on the other row's RWL that must not count
    other = next(row for row in read.ROWS if row != spec.row)
    for name, start, end, height_ua in (("pre_n", T0 + 0.1, T_END + 0.1, spec.pre_n_ua),
                                        ("se", T_SE + 0.1, T_END + 0.1, spec.se_ua),
                                        (f"rwl_{spec.row}", T_RWL + 0.1, T_SE + 0.5, spec.rwl_ua),
                                        (f"rwl_{other}", T_RWL + 0.1, T_SE + 0.5, 1000.0)):
        add_pulse(points[f"i_{name}"], s + start, height_ua * 1e-6)
        add_pulse(points[f"i_{name}"], s + end, DISCHARGE * height_ua * 1e-6)
    return points


BASE = {"pre_n": 0.0, "se": 0.0, "rwl_far": 0.0, "rwl_near": 0.0, "sa_out": VDD_V, "sa_outb": VDD_V, "rbl": VDD_V,
        "hi": VDD_V, "dout": 0.0}


def table(specs):
    """Return the rows of one file holding the reads in specs, slot by slot."""
    points = {name: [] for name in read.COLUMNS[1:]}
    for slot, spec in enumerate(specs):
        for name, found in waves(spec, slot).items():
            points[name] += found

    # Sample on the grid and at every breakpoint, dropping grid points within 1 fs of a breakpoint
    stop_ns = SLOT_NS * len(specs)
    corners = np.unique(np.round([time for found in points.values() for time, _ in found], 6))
    grid = np.arange(GRID_OFFSET_NS, stop_ns, GRID_NS)
    grid = grid[np.min(np.abs(grid[:, None] - corners[None, :]), axis=1) > 1e-6]
    time_ns = np.unique(np.concatenate([[0.0, stop_ns], grid, corners]))

    rows = [time_ns * 1e-9]
    for name in read.COLUMNS[1:]:
        found = sorted(points[name]) or [(0.0, BASE.get(name, 0.0))]
        rows.append(np.interp(time_ns, [time for time, _ in found], [value for _, value in found]))
    return np.column_stack(rows)


def cycle_line(name, spec, slot, tag="read_cycle"):
    s = slot * SLOT_NS
    times = " ".join(f"{s + time:.4f}" for time in (T0, T_RWL, T_SE, T_END, T1))
    return f"{tag} {name} {spec.row} {spec.bit} {times}"


def write_table(path, rows, header=HEADER):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def bench(folder, specs=None, lines=None, checks=None):
    """Write a run folder of the four reads in specs, and of the checked reads in checks ({file: [Spec]}) in the
    slots after them; lines replaces the read lines of the log."""
    specs = specs or default_specs()
    checks = checks or {}
    folder.mkdir(parents=True, exist_ok=True)
    made = [f"read_supply {VDD_V:g} {VDRV_V:g}"]
    for name, kinds in FILES.items():
        chosen = [specs[f"{row}{bit}"] for row, bit in kinds]
        extra = checks.get(name, [])
        write_table(folder / name, table(chosen + extra))
        made += [cycle_line(name, spec, slot) for slot, spec in enumerate(chosen)]
        made += [cycle_line(name, spec, slot, "read_check") for slot, spec in enumerate(extra, start=len(chosen))]
    log = LOG_HEAD + "\n".join(made if lines is None else lines(made)) + "\nNote: Simulation executed from .control section\n"
    (folder / read.FILE_LOG).write_text(log)
    return folder


def run_main(capsys, folder, check):
    """Run main on a folder, and report the check and its result."""
    code = read.main([str(folder)])
    out, err = capsys.readouterr()
    first = (out or err).strip().splitlines()
    print(f"{check}: exit {code}, {first[0] if first else ''}")
    return code, out, err


def assert_fails_naming(code, out, err, words):
    assert code == 1
    assert out == ""
    assert err.startswith("khurel.measure.read: ") and err.count("\n") == 1, err
    assert words in err, err


def energy_fj(spec):
    """Hand read energy: the column's supply over the 8 ns window and one pulse on each driven pin."""
    return VDD_V * spec.column_ua * (T1 - T0) + VDRV_V * PULSE_NS * (spec.pre_n_ua + spec.se_ua + spec.rwl_ua)


# Access

def test_access_of_a_read0_and_a_read1(tmp_path):
    specs = default_specs(far0={"access_ns": 2.3}, far1={"access_ns": 2.7}, near0={"access_ns": 2.4},
                          near1={"access_ns": 2.6})
    found = read.figures(bench(tmp_path, specs))
    print("accesses far0, far1, near0, near1:", [round(found[f"access_{kind}_ns"], 6) for kind in specs])
    for kind, spec in specs.items():
        assert found[f"access_{kind}_ns"] == pytest.approx(spec.access_ns, abs=1e-6)
    assert found["access_ns"] == pytest.approx(2.7, abs=1e-6)


@pytest.mark.parametrize("far_ns, near_ns", [(3.1, 2.4), (2.4, 3.1)])
@pytest.mark.parametrize("bit", read.BITS)
def test_slower_read_is_held(tmp_path, bit, far_ns, near_ns):
    specs = default_specs(**{f"far{bit}": {"access_ns": far_ns}, f"near{bit}": {"access_ns": near_ns}})
    found = read.figures(bench(tmp_path, specs))
    print(f"read {bit} far {far_ns} ns, near {near_ns} ns: access_ns {found['access_ns']:.4f}")
    assert found["access_ns"] == pytest.approx(3.1, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.3, 0.6), (0.6, 0.3)])
@pytest.mark.parametrize("bit", read.BITS)
def test_dip_of_the_holding_node_lengthens_access(tmp_path, bit, first, second):
    specs = default_specs(**{f"far{bit}": {"dip_ns": first}, f"near{bit}": {"dip_ns": second}})
    found = read.figures(bench(tmp_path, specs))
    print(f"read {bit} holding node back over half swing {first} and {second} ns after the fall: access_ns "
          f"{found['access_ns']:.4f}")
    assert found[f"access_far{bit}_ns"] == pytest.approx(2.5 + first, abs=1e-6)
    assert found[f"access_near{bit}_ns"] == pytest.approx(2.5 + second, abs=1e-6)
    assert found["access_ns"] == pytest.approx(3.1, abs=1e-6)


WRONG = {
    "read 0, OUT never falls": ({"far0": {"falls": ()}}, "wrong read, SA_OUT never falls"),
    "read 1, OUTB never falls": ({"near1": {"falls": ()}}, "wrong read, SA_OUTB never falls"),
    "read 0, OUTB falls instead": ({"near0": {"falls": ("sa_outb",)}}, "wrong read, SA_OUT never falls"),
    "read 1, OUT falls instead": ({"far1": {"falls": ("sa_out",)}}, "wrong read, SA_OUTB never falls"),
    "read 0, both fall": ({"far0": {"falls": ("sa_out", "sa_outb")}}, "SA_OUTB also falls"),
    "read 1, both fall": ({"near1": {"falls": ("sa_outb", "sa_out")}}, "SA_OUT also falls"),
    "read 0, OUT rises back": ({"near0": {"rises_back": True}}, "wrong read, SA_OUT rises back"),
    "read 1, OUTB rises back": ({"far1": {"rises_back": True}}, "wrong read, SA_OUTB rises back"),
    "read 1, DOUT low": ({"far1": {"dout_high": False}}, "wrong read, DOUT is 0 V"),
    "read 0, DOUT high": ({"near0": {"dout_high": True}}, "wrong read, DOUT is 1.8 V"),
    "RWL never rises": ({"near1": {"rwl_rises": False}}, "RWL_NEAR never rises"),
    "SE never rises": ({"far0": {"se_rises": False}}, "SE never rises"),
}


@pytest.mark.parametrize("case", WRONG)
def test_wrong_read_fails(capsys, tmp_path, case):
    changes, words = WRONG[case]
    assert_fails_naming(*run_main(capsys, bench(tmp_path, default_specs(**changes)), case), words)


@pytest.mark.parametrize("kind", ["far0", "near1"])
def test_outcomes_name_the_wrong_read_alone(tmp_path, kind):
    specs = default_specs(**{kind: {"falls": ()}})
    found = read.outcomes(bench(tmp_path, specs))
    wrong = [f"{cycle.row}{cycle.bit}" for cycle, result, _ in found if result is None]
    print(f"{kind} planted wrong; outcomes give None for {wrong}")
    assert wrong == [kind]
    assert all("wrong read" in message for _, result, message in found if result is None)
    assert all(message == "" for _, result, message in found if result is not None)


def test_outcomes_raise_on_a_bench_fault(tmp_path):
    with pytest.raises(read.ReadDataError, match="RWL_NEAR never rises"):
        read.outcomes(bench(tmp_path, default_specs(near1={"rwl_rises": False})))


def test_outcomes_raise_on_a_missing_log(tmp_path):
    with pytest.raises(read.ReadDataError, match="no such file"):
        read.outcomes(tmp_path)


# Checked reads

CHECKS = {"read_bg1.dat": [Spec("near", 1), Spec("far", 0)], "read_bg0.dat": [Spec("near", 0), Spec("far", 1)]}


def test_checked_reads_leave_the_energy_alone(tmp_path):
    plain = read.figures(bench(tmp_path / "plain"))
    found = read.figures(bench(tmp_path / "checked", checks=CHECKS))
    print(f"read 0 {plain['read0_fj']:.3f} and {found['read0_fj']:.3f} fJ, {found['reads_checked']:.0f} checked")
    assert found["reads_checked"] == 4
    for name in ("read0_fj", "read1_fj", "energy_ratio", "swing_at_se_mv"):
        assert found[name] == pytest.approx(plain[name], rel=1e-9)


@pytest.mark.parametrize("file, position", [("read_bg1.dat", 1), ("read_bg0.dat", 0)])
def test_a_wrong_checked_read_fails(capsys, tmp_path, file, position):
    checks = {name: list(specs) for name, specs in CHECKS.items()}
    checks[file][position] = replace(checks[file][position], falls=())
    code, out, err = run_main(capsys, bench(tmp_path, checks=checks), "wrong checked read")
    assert_fails_naming(code, out, err, "(checked)")
    assert "wrong read" in err


def test_a_slower_checked_read_sets_the_access(tmp_path):
    checks = {name: list(specs) for name, specs in CHECKS.items()}
    checks["read_bg1.dat"][1] = replace(checks["read_bg1.dat"][1], access_ns=2.9)
    found = read.figures(bench(tmp_path, checks=checks))
    print(f"checked read 0 at 2.9 ns: access_ns {found['access_ns']:.4f}")
    assert found["access_ns"] == pytest.approx(2.9, abs=1e-6)


def test_a_garbled_check_line_fails(capsys, tmp_path):
    lines = lambda made: made + ["read_check read_bg1.dat far 0 1 2 3"]
    assert_fails_naming(*run_main(capsys, bench(tmp_path, lines=lines), "short read_check"),
                        "read_check has 7 fields, expected 9")


@pytest.mark.parametrize("far_mv, near_mv", [(5.0, 12.0), (12.0, 5.0)])
def test_restore_is_the_largest_shortfall(tmp_path, far_mv, near_mv):
    specs = default_specs(far1={"short_mv": far_mv}, near1={"short_mv": near_mv})
    found = read.figures(bench(tmp_path, specs))
    print(f"RBL short by {far_mv} and {near_mv} mV at T1: restore_mv {found['restore_mv']:.3f}")
    assert found["restore_mv"] == pytest.approx(12.0, abs=1e-6)


# Energy

def test_energy_matches_hand_calculation(tmp_path):
    specs = default_specs()
    found = read.figures(bench(tmp_path, specs))
    column_fj = VDD_V * 10.0 * (T1 - T0)
    print(f"column {found['read0_column_fj']:.3f} fJ (hand {column_fj:.3f}), read {found['read0_fj']:.3f} fJ "
          f"(hand {energy_fj(specs['far0']):.3f})")
    assert found["read0_column_fj"] == pytest.approx(column_fj, rel=0.01)
    assert found["read1_column_fj"] == pytest.approx(column_fj, rel=0.01)
    assert found["read0_drivers_fj"] == pytest.approx(VDRV_V * 20.0 * (T1 - T0), rel=0.01)
    assert found["read0_fj"] == pytest.approx(energy_fj(specs["far0"]), rel=0.01)
    assert found["energy_ratio"] == pytest.approx(1.0, rel=1e-6)


def test_window_cuts_samples_mid_step():
    # Integrate a constant 10 uA over 8 ns whose ends lie 0.3 and 0.6 of the way into a 1 ns step
    time = np.arange(0.0, 12.0, 1.0) * 1e-9
    charge = read.integral(time, np.full(time.size, 10e-6), 1.3e-9, 9.6e-9)
    print(f"10 uA from 1.3 to 9.6 ns: {charge * 1e15:.4f} fC, hand 83 fC")
    assert charge * 1e15 == pytest.approx(83.0, rel=0.01)

    # Interpolate a ramp inside the cut steps as well
    ramp = read.integral(time, time * 1e6, 1.5e-9, 2.5e-9)
    assert ramp == pytest.approx(2e-9 * 1e-9 * 1e6, rel=1e-9)


def test_pins_count_charging_only(tmp_path):
    # Alternate 1 uA and -1 uA on a 1 ns grid, so only the positive halves of the triangles count
    time = np.arange(0.0, 11.0) * 1e-9
    current = np.where(np.arange(11) % 2 == 0, 1e-6, -1e-6)
    charged = read.integral(time, current, 0.0, 10e-9, positive=True)
    print(f"+-1 uA square wave over 10 ns: {charged * 1e15:.4f} fC counted, hand 2.5 fC")
    assert charged * 1e15 == pytest.approx(2.5, rel=1e-9)
    assert read.integral(time, -np.abs(current), 0.0, 10e-9, positive=True) == 0.0

    # Keep only the charging pulses on the bench, not the discharges or the other row's RWL
    found = read.figures(bench(tmp_path))
    for part, height_ua in (("pre_n", 100.0), ("se", 50.0), ("rwl", 80.0)):
        print(f"{part}: {found[f'read0_{part}_fj']:.3f} fJ, hand {VDRV_V * height_ua * PULSE_NS:.3f}")
        assert found[f"read0_{part}_fj"] == pytest.approx(VDRV_V * height_ua * PULSE_NS, rel=1e-6)
        assert found[f"read1_{part}_fj"] == pytest.approx(VDRV_V * height_ua * PULSE_NS, rel=1e-6)


@pytest.mark.parametrize("far_ua, near_ua", [(14.0, 12.0), (12.0, 14.0)])
def test_greatest_read0_and_least_read1(tmp_path, far_ua, near_ua):
    specs = default_specs(far0={"column_ua": far_ua}, near0={"column_ua": near_ua},
                          far1={"column_ua": far_ua + 10}, near1={"column_ua": near_ua + 10})
    found = read.figures(bench(tmp_path, specs))
    read0_fj = energy_fj(Spec("far", 0, column_ua=14.0))
    read1_fj = energy_fj(Spec("far", 1, column_ua=22.0))
    print(f"column far {far_ua} uA, near {near_ua} uA: read0 {found['read0_fj']:.3f} fJ (hand {read0_fj:.3f}), "
          f"read1 {found['read1_fj']:.3f} fJ (hand {read1_fj:.3f})")
    assert found["read0_fj"] == pytest.approx(read0_fj, rel=1e-6)
    assert found["read1_fj"] == pytest.approx(read1_fj, rel=1e-6)
    assert found["energy_ratio"] == pytest.approx(read0_fj / read1_fj, rel=1e-6)
    assert found["energy_ratio_column"] == pytest.approx(14.0 / 22.0, rel=1e-6)
    assert found["energy_ratio_with_drivers"] == pytest.approx((VDD_V * 14.0 + VDRV_V * 20.0)
                                                               / (VDD_V * 22.0 + VDRV_V * 20.0), rel=1e-6)


def test_non_positive_read1_energy_fails(capsys, tmp_path):
    specs = default_specs(far1={"column_ua": -20.0})
    assert_fails_naming(*run_main(capsys, bench(tmp_path, specs), "read 1 column returning charge"), "not above 0 fJ")


def test_inverter_charging_a_capacitor(tmp_path):
    # Charge and discharge 10 fF from a driver inverter on VDRV through a 0 V ammeter
    capacitance_f = 10e-15
    deck = "\n".join([
        "* driver charging a capacitor", *ngspice.model_lines(PDK, "tt"), ".temp 27",
        f"vvdrv vdrv 0 {VDRV_V}",
        f"vin in 0 pulse({VDRV_V} 0 0.2n 50p 50p 2n 10n)",
        "xp out in vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
        "xn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "vi_load out load 0",
        f"cload load 0 {capacitance_f}",
        ".control", "set wr_singlescale", "set wr_vecnames", "tran 2p 4.5n",
        "wrdata charge.dat v(load) i(vi_load) i(vvdrv)", ".endc", ".end"]) + "\n"
    ngspice.run(Job(tmp_path / "charge", deck), vectors=False)

    # Count the charging half only, before the input rises at 2.25 ns. The rising input kicks the output up
    # through the driver's gate-drain overlap, which is real positive current but not the charging of the load.
    rows = read.load_table(tmp_path / "charge" / "charge.dat", fields=4)
    time, current = rows[:, 0], rows[:, 2]
    rise_s = 2.25e-9
    energy_j = VDRV_V * read.integral(time, current, time[0], rise_s, positive=True)
    whole_j = VDRV_V * read.integral(time, current, time[0], time[-1], positive=True)
    charged_c = read.integral(time, current, time[0], rise_s)
    returned_c = read.integral(time, current, rise_s, time[-1])
    hand_j = capacitance_f * VDRV_V ** 2
    print(f"10 fF at {VDRV_V} V: {energy_j * 1e15:.3f} fJ while charging ({whole_j * 1e15:.3f} fJ over the whole "
          f"pulse), hand {hand_j * 1e15:.3f} fJ, net {charged_c * 1e15:.4f} fC in and {returned_c * 1e15:.4f} fC "
          "back")
    assert energy_j == pytest.approx(hand_j, rel=0.05)
    assert charged_c == pytest.approx(capacitance_f * VDRV_V, rel=0.01)
    assert returned_c == pytest.approx(-capacitance_f * VDRV_V, rel=0.01)


# Swings

def test_swings_at_se_and_rbl_drop(tmp_path):
    specs = default_specs(far0={"se_mv": -40.0}, near0={"se_mv": 25.0}, far1={"se_mv": 180.0, "drop_mv": 350.0},
                          near1={"se_mv": 220.0, "drop_mv": 300.0})
    found = read.figures(bench(tmp_path, specs))
    print(f"swing {found['swing_at_se_mv']:.2f} mV, hi-rbl {found['hi_minus_rbl_at_se_mv']:.2f} mV, "
          f"drop {found['rbl_drop_mv']:.2f} mV")
    assert found["swing_at_se_mv"] == pytest.approx(180.0, abs=1e-3)
    assert found["hi_minus_rbl_at_se_mv"] == pytest.approx(-40.0, abs=1e-3)
    assert found["rbl_drop_mv"] == pytest.approx(300.0, abs=1e-6)


# Post step

EXPECTED_NAMES = ["access_ns", "read0_fj", "read1_fj", "energy_ratio", "energy_ratio_column",
                  "energy_ratio_with_drivers", "swing_at_se_mv", "hi_minus_rbl_at_se_mv", "rbl_drop_mv",
                  "restore_mv", "reads_checked", "read0_column_fj", "read1_column_fj", "read0_pre_n_fj", "read1_pre_n_fj", "read0_se_fj",
                  "read1_se_fj", "read0_rwl_fj", "read1_rwl_fj", "read0_drivers_fj", "read1_drivers_fj",
                  "access_far0_ns", "access_far1_ns", "access_near0_ns", "access_near1_ns"]


def test_main_reads_signoff_dir(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(bench(tmp_path / "run")))
    code = read.main([])
    out, err = capsys.readouterr()
    print(f"$SIGNOFF_DIR: exit {code}, {len(out.splitlines())} figures")
    assert code == 0, err
    assert [line.split(" = ")[0] for line in out.splitlines()] == EXPECTED_NAMES
    assert "access_ns = 2.5000\n" in out and "energy_ratio = 1.0000\n" in out and "read0_fj = 217.600\n" in out


def test_module_runs_as_the_signoff_post_step(tmp_path):
    # Run in the folder itself, as the sign-off tool does, with SIGNOFF_DIR unset
    folder = bench(tmp_path / "run")
    env = dict(os.environ, PYTHONPATH=str(SRC))
    env.pop("SIGNOFF_DIR", None)
    run = subprocess.run([sys.executable, "-m", "khurel.measure.read"], env=env, cwd=folder, capture_output=True,
                         text=True)
    print(f"python3 -m khurel.measure.read: exit {run.returncode}, {run.stdout.splitlines()[:1]}")
    assert run.returncode == 0, run.stderr
    assert run.stdout.startswith("access_ns = 2.5000\nread0_fj = 217.600\nread1_fj = 217.600\n")


def test_two_arguments_are_a_usage_error(capsys):
    code = read.main(["a", "b"])
    out, err = capsys.readouterr()
    print(f"two folders: exit {code}")
    assert code == 2 and out == "" and "usage" in err


# Faults in the log

def edit_cycle(kind, position, value):
    """Replace one field of the read_cycle line of kind (like 'near1')."""
    def edit(lines):
        edited = []
        for line in lines:
            fields = line.split()
            if fields[0] == "read_cycle" and f"{fields[2]}{fields[3]}" == kind:
                fields[position] = value
                line = " ".join(fields)
            edited.append(line)
        return edited
    return edit


def log_faults():
    def supply(text):
        return lambda lines: [text if line.startswith("read_supply") else line for line in lines]

    return {
        "no read_supply line": (lambda lines: lines[1:], "no read_supply line"),
        "two read_supply lines": (lambda lines: lines + [lines[0]], "second read_supply"),
        "read_supply with one value": (supply("read_supply 1.8"), "2 fields, expected 3"),
        "read_supply nan": (supply("read_supply nan 1.6"), "'nan' is not finite"),
        "read_supply word": (supply("read_supply 1.8 vdrv_now"), "'vdrv_now' is not a number"),
        "read_supply zero": (supply("read_supply 0 1.6"), "VDD 0 V is not above 0 V"),
        "read_supply garbled tag": (supply("read_supply: 1.8 1.6"), "'read_supply:' is none of"),
        "no near read 1": (lambda lines: [line for line in lines if " near 1 " not in line], "for the near read 1"),
        "no read_cycle lines": (lambda lines: lines[:1], "far read 0, far read 1, near read 0, near read 1"),
        "duplicate far read 0": (lambda lines: lines + [lines[1]], "second far read 0"),
        "read_cycle with eight fields": (lambda lines: lines[:1] + [lines[1].rsplit(" ", 1)[0]] + lines[2:],
                                         "read_cycle has 8 fields, expected 9"),
        "read_cycle with ten fields": (lambda lines: lines[:1] + [lines[1] + " 9.5"] + lines[2:], "10 fields"),
        "read_cycle time not a number": (edit_cycle("far1", 6, "4.0.0"), "'4.0.0' is not a number"),
        "read_cycle time inf": (edit_cycle("near0", 8, "inf"), "'inf' is not finite"),
        "read_cycle time nan": (edit_cycle("near0", 4, "nan"), "'nan' is not finite"),
        "read_cycle bit 2": (edit_cycle("far0", 3, "2"), "BIT '2' is not 0 or 1"),
        "read_cycle row middle": (edit_cycle("near1", 2, "middle"), "ROW 'middle'"),
        "read_cycle garbled tag": (lambda lines: lines + ["read_cycles read_bg1.dat far 0 1 2 3 4 5"],
                                   "'read_cycles' is none of"),
        "read_cycle file path": (edit_cycle("far0", 1, "../read_bg1.dat"), "not a file name"),
        "SE before RWL": (edit_cycle("far0", 6, "1.5000"), "do not increase"),
        "T_END equal to T_SE": (edit_cycle("near1", 7, "14.0000"), "do not increase"),
        "T1 before T_END": (edit_cycle("far1", 8, "5.0000"), "do not increase"),
        "window past the data": (edit_cycle("near1", 8, "25.0000"), "lies outside the data"),
    }


LOG_FAULTS = log_faults()


@pytest.mark.parametrize("fault", LOG_FAULTS)
def test_log_fault_fails(capsys, tmp_path, fault):
    lines, words = LOG_FAULTS[fault]
    folder = bench(tmp_path, lines=lines)
    assert_fails_naming(*run_main(capsys, folder, fault), words)


def test_missing_log_fails(capsys, tmp_path):
    (bench(tmp_path) / read.FILE_LOG).unlink()
    assert_fails_naming(*run_main(capsys, tmp_path, "missing run.log"), "run.log: no such file")


def test_empty_log_fails(capsys, tmp_path):
    (bench(tmp_path) / read.FILE_LOG).write_text("\n\n")
    assert_fails_naming(*run_main(capsys, tmp_path, "empty run.log"), "run.log: empty file")


# Faults in the data

def data_faults():
    rows = table([Spec("far", 1), Spec("near", 1)])
    text = HEADER + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n"
    lines = text.splitlines()

    def with_line(index, fields):
        return "\n".join(lines[:index] + [" ".join(fields)] + lines[index + 1:]) + "\n"

    row = lines[40].split()
    before = lines[39].split()
    return {
        "empty file": ("", "empty file"),
        "no header": ("\n".join(lines[1:]) + "\n", "expected a header"),
        "header only": (HEADER + "\n", "0 data rows"),
        "row with nan": (with_line(40, row[:7] + ["nan"] + row[8:]), "'nan' is not finite"),
        "row with -nan": (with_line(40, row[:10] + ["-nan"] + row[11:]), "'-nan' is not finite"),
        "row with a word": (with_line(40, row[:3] + ["v(se)"] + row[4:]), "'v(se)' is not a number"),
        "row with 15 fields": (with_line(40, row[:-1]), "15 fields, expected 16"),
        "row with 17 fields": (with_line(40, row + ["0"]), "17 fields, expected 16"),
        "time repeated": (with_line(40, before[:1] + row[1:]), "time does not increase"),
    }


DATA_FAULTS = data_faults()


@pytest.mark.parametrize("fault", DATA_FAULTS)
def test_data_fault_fails(capsys, tmp_path, fault):
    text, words = DATA_FAULTS[fault]
    (bench(tmp_path) / "read_bg0.dat").write_text(text)
    assert_fails_naming(*run_main(capsys, tmp_path, fault), f"read_bg0.dat: {words}" if fault == "empty file"
                        else words)


def test_missing_data_file_fails(capsys, tmp_path):
    (bench(tmp_path) / "read_bg1.dat").unlink()
    assert_fails_naming(*run_main(capsys, tmp_path, "missing read_bg1.dat"), "read_bg1.dat: no such file")
