"""Read column sizing tests."""

import json
import os
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from khurel import column_sizing, config, mim_sizing, ngspice
from khurel.cells import zs_column
from khurel.column_sizing import Plan
from khurel.predict import column as predict
from khurel.predict.cell import Condition
from khurel.predict.sense import OPTIONS
from khurel.sizing import SizingError
from khurel.tables import Tables

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "cases" / "tables"

PLAN = Plan(t_pre_ns=1.0, residual_v=0.002, t_sense_ns=1.0, sense_margin_mv=10.0, ratio_max=0.6, ratio_margin=0.02,
            access_max_ns=3.0)

# Widths inside the fixture tables, which hold 0.42 and 0.84 um
WIDTHS = (0.42, 0.6, 0.84)

# The fixture tables hold 27 C only
SS_ROOM = Condition("ss", 1.62, 27)


@pytest.fixture(scope="module")
def tables():
    return Tables(FIXTURE)


@pytest.fixture(scope="module")
def col16():
    return config.load(ROOT / "configs" / "col16.toml")


# ---- t_se ----

def test_t_se_by_hand():
    # 18 fF lowered 150 mV by 50 uA takes 54 ps
    found = column_sizing.t_se_ns(18.0, 150.0, 50.0)
    print(f"t_se {found * 1e3:.2f} ps")
    assert found == pytest.approx(0.054)


def test_t_se_just_inside_the_access_passes():
    # 2.0 ns for SE and 1.0 ns for the latch fill the 3.0 ns access exactly
    current = 18.0 * 150.0 / 2.0 * 1e-3
    t_se = column_sizing.t_se_ns(18.0, 150.0, current)
    print(f"cell current {current:.4f} uA gives t_se {t_se:.4f} ns")
    column_sizing.check_access(t_se, PLAN)


def test_a_cell_current_one_step_lower_misses_the_access():
    current = 18.0 * 150.0 / 2.0 * 1e-3 * 0.999
    t_se = column_sizing.t_se_ns(18.0, 150.0, current)
    print(f"cell current {current:.4f} uA gives t_se {t_se:.4f} ns")
    with pytest.raises(SizingError, match="exceed the read access"):
        column_sizing.check_access(t_se, PLAN)


@pytest.mark.parametrize("load, swing, current", [(0.0, 150.0, 50.0), (18.0, -1.0, 50.0), (18.0, 150.0, 0.0)])
def test_t_se_refuses_a_non_positive_input(load, swing, current):
    print(f"t_se of {load} fF, {swing} mV, {current} uA")
    with pytest.raises(SizingError, match="positive"):
        column_sizing.t_se_ns(load, swing, current)


# ---- precharge ----

def restore_of(tables, cap_ff=18.0):
    return lambda w: predict.restore_ns(tables, w, 0.15, SS_ROOM, cap_ff, 0.002)


def test_least_precharge_at_its_limit(tables):
    restore = restore_of(tables)
    limit = restore(0.6)
    found = column_sizing.least_precharge(WIDTHS, restore, limit)
    print(f"0.6 um restores in {limit:.4f} ns; chosen {found} um")
    assert found == 0.6


def test_a_precharge_time_one_step_shorter_takes_the_next_width(tables):
    restore = restore_of(tables)
    limit = restore(0.6) - 0.001
    found = column_sizing.least_precharge(WIDTHS, restore, limit)
    print(f"limit {limit:.4f} ns; chosen {found} um")
    assert found == 0.84


def test_no_width_restores_in_time(tables):
    restore = restore_of(tables)
    limit = restore(0.84) - 0.001
    print(f"limit {limit:.4f} ns, under the widest width's restore")
    with pytest.raises(SizingError, match="no precharge width"):
        column_sizing.least_precharge(WIDTHS, restore, limit)


def test_restore_shortens_with_width_and_lengthens_with_load(tables):
    narrow, wide = restore_of(tables)(0.42), restore_of(tables)(0.84)
    heavy = restore_of(tables, 36.0)(0.42)
    print(f"0.42 um {narrow:.4f} ns, 0.84 um {wide:.4f} ns, 0.42 um on twice the load {heavy:.4f} ns")
    assert wide < narrow and heavy == pytest.approx(2 * narrow)


def test_restore_refuses_a_residual_outside_the_supply(tables):
    with pytest.raises(predict.ColumnError, match="residual"):
        predict.restore_ns(tables, 1.0, 0.15, SS_ROOM, 18.0, 1.62)


RESTORE_DECK = """\
* precharge PMOS lifting a capacitor from 0 V
{models}
.temp {temp:g}
{options}
vvdd vdd 0 {vdd:g}
xpre node 0 vdd vdd sky130_fd_pr__pfet_01v8 w={w:g} l={l:g} nf=1 ad={ad:.4f} as={ad:.4f} pd={pd:.4f} ps={pd:.4f}
+ nrd={nr:.4f} nrs={nr:.4f} sa=0 sb=0 sd=0
cnode node 0 {cap_ff:g}f
.ic v(node)=0
.control
tran 1p 3n uic
meas tran t_restore when v(node)={level:g} rise=1
echo "restore_ns $&t_restore"
.endc
.end
"""


def test_restore_against_a_transient(tables, col16, tmp_path):
    # Hold the table integral within 15 percent of ngspice, which catches a swapped device or a factor of 2. The
    # integral leaves out the PMOS's own drain junction, which the sizer counts in C_RBL instead.
    width, length, cap_ff = 0.84, 0.15, 18.0
    predicted = predict.restore_ns(tables, width, length, SS_ROOM, cap_ff, 0.002)
    models = ngspice.model_lines(Path(os.path.expandvars(str(col16.pdk_dir))), SS_ROOM.process)
    deck = RESTORE_DECK.format(models="\n".join(models), temp=SS_ROOM.temp, options=OPTIONS, vdd=SS_ROOM.vdd,
                               w=width, l=length, ad=width * 0.29, pd=2 * (width + 0.29), nr=0.29 / width,
                               cap_ff=cap_ff, level=SS_ROOM.vdd - 0.002)
    log = ngspice.run(ngspice.Job(tmp_path / "restore", deck), vectors=False)
    found = re.search(r"^restore_ns (\S+)", log, re.M)
    assert found, "the transient printed no restore time"
    simulated = float(found[1]) * 1e9
    print(f"restore of {cap_ff} fF by {width}/{length} um at {SS_ROOM.name}: tables {predicted:.4f} ns, "
          f"ngspice {simulated:.4f} ns")
    assert predicted == pytest.approx(simulated, rel=0.15)


# ---- HI's capacitor ----

@pytest.mark.parametrize("over", [0.99, 1.01])
def test_least_capacitor_never_falls_short(tables, over):
    capacitance = lambda w, l: predict.mos_cap_f(tables, w, l, 1.8)
    target = capacitance(0.6, 0.18) * over
    found = column_sizing.least_capacitor(WIDTHS, (0.15, 0.18), capacitance, target)
    print(f"target {target * 1e15:.3f} fF: {found}, {capacitance(*found) * 1e15:.3f} fF")
    assert capacitance(*found) >= target
    larger = [capacitance(w, l) for w in WIDTHS for l in (0.15, 0.18) if capacitance(w, l) >= target]
    assert capacitance(*found) == min(larger)
    assert (found == (0.6, 0.18)) == (over < 1)


def test_least_capacitor_refuses_a_negative_target():
    with pytest.raises(SizingError, match="HI already carries more"):
        column_sizing.least_capacitor(WIDTHS, (0.15,), lambda w, l: 1e-15, -1e-15)


def test_least_capacitor_refuses_a_target_past_the_grid():
    with pytest.raises(SizingError, match="no MOS capacitor of the grid reaches"):
        column_sizing.least_capacitor(WIDTHS, (0.15,), lambda w, l: 1e-15, 2e-15)


def test_mos_capacitor_by_hand(tables):
    # Oxide of 4.15 nm gives 8.3 fF/um2, so 0.84 x 0.18 um carries 1.25 fF before its overlap
    found = predict.mos_cap_f(tables, 0.84, 0.18, 1.8) * 1e15
    print(f"0.84/0.18 um NMOS capacitor {found:.3f} fF")
    assert 1.25 < found < 1.25 * 1.8


# ---- wordline pulse ----

@pytest.mark.parametrize("edge", [0.3, 0.55, 0.9])
def test_shortest_pulse_finds_the_edge(edge):
    found = column_sizing.shortest_pulse(0.1, 1.1, lambda pulse: pulse >= edge, 10)
    print(f"edge {edge} ns: found {found} ns")
    assert edge <= found <= edge + 0.002


def test_shortest_pulse_takes_the_low_end_when_it_meets():
    assert column_sizing.shortest_pulse(0.1, 1.1, lambda pulse: True, 4) == 0.1


# ---- the bench's schedule ----

TIMING = {"t_pre_ns": 1.0, "t_gap_ns": 0.1, "t_se_ns": 0.12, "t_rwl_ns": 1.12, "t_sense_ns": 1.0,
          "t_wset_ns": 0.3, "t_write_ns": 0.2, "t_wrec_ns": 1.0, "t_edge_ns": 0.02}


def test_schedule_reads_the_farthest_and_nearest_rows_after_a_settled_read():
    signals, cycles, stop, rows = zs_column.read_schedule(16, TIMING)
    print(f"rows {rows}, {len(cycles)} cycles, stop {stop:.3f} ns")
    assert rows == {"far": 0, "near": 15}
    assert [(row, background, measured) for row, background, measured, *_ in cycles] == [
        ("near", True, False), ("far", False, False), ("far", False, True),
        ("far", True, False), ("near", False, False), ("near", False, True)]
    for row, _, measured, start, rise, sense, end, finish in cycles:
        assert start < rise < sense < end < finish <= stop
        assert sense - rise == pytest.approx(TIMING["t_se_ns"]) and finish - end == pytest.approx(TIMING["t_pre_ns"])

    # Check that each measured read follows a read of the same row, which follows a read of the other row
    for index, (row, _, measured, start, *_) in enumerate(cycles):
        if measured:
            before, first = cycles[index - 1], cycles[index - 2]
            assert before[0] == row and before[-1] == pytest.approx(start)
            assert first[0] != row and first[-1] == pytest.approx(before[3])


def test_bench_echoes_the_bits_of_every_read(col16):
    column = {"sizes": {key: 0.42 for key in zs_column.SIZE_KEYS}, "timing": dict(TIMING)}
    deck = zs_column.read_deck(col16, "configs/col16.toml", column)
    lines = [line.split()[1:5] for line in deck.splitlines() if line.startswith('echo "read_c')]
    print("read lines:", lines)
    assert lines == [['"read_check', "read_bg1.dat", "near", "1"], ['"read_check', "read_bg1.dat", "far", "0"],
                     ['"read_cycle', "read_bg1.dat", "far", "0"], ['"read_check', "read_bg1.dat", "far", "1"],
                     ['"read_check', "read_bg1.dat", "near", "0"], ['"read_cycle', "read_bg1.dat", "near", "0"],
                     ['"read_check', "read_bg0.dat", "near", "0"], ['"read_check', "read_bg0.dat", "far", "1"],
                     ['"read_cycle', "read_bg0.dat", "far", "1"], ['"read_check', "read_bg0.dat", "far", "0"],
                     ['"read_check', "read_bg0.dat", "near", "1"], ['"read_cycle', "read_bg0.dat", "near", "1"]]


def test_schedule_writes_the_row_against_the_background():
    signals, cycles, _, _ = zs_column.read_schedule(16, TIMING)
    data = [level for _, level in signals["d"].levels]
    enable = [level for _, level in signals["we"].levels]
    print(f"D levels {data}, WE levels {enable}")
    assert data == ["bg", "nbg", "bg", "nbg", "bg"]
    assert enable == ["1", "0", "1", "0", "1", "0", "1", "0", "1", "0"]


def test_schedule_leaves_the_write_recovery_after_every_write():
    signals, cycles, _, _ = zs_column.read_schedule(16, TIMING)
    falls = [time for time, level in signals["we"].levels if level == "0"]
    starts = [start for _, _, _, start, *_ in cycles]
    print(f"WE falls {falls}, read starts {starts}")
    for fall in falls:
        following = [start for start in starts if start > fall]
        if following:
            assert following[0] - fall >= TIMING["t_wrec_ns"] - 1e-9


# ---- the sizing record ----

def write_record(folder, column):
    (folder / "build" / "col16").mkdir(parents=True)
    (folder / "build" / "col16" / "sizing.json").write_text(json.dumps({"column": column}))


def good_column():
    sizes = {key: 0.42 if key.endswith("_w_um") else 0.15 for key in zs_column.SIZE_KEYS}
    return {"sizes": sizes, "timing": dict(TIMING)}


def test_record_reads_back(col16, tmp_path, monkeypatch):
    write_record(tmp_path, good_column())
    monkeypatch.chdir(tmp_path)
    found = zs_column.record(col16)
    print(f"timing {found['timing']}")
    assert found["timing"]["t_se_ns"] == 0.12 and found["sizes"]["pre_w_um"] == 0.42


def test_missing_record_fails(col16, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(RuntimeError, match="is missing"):
        zs_column.record(col16)


@pytest.mark.parametrize("damage", ["drop_timing_key", "string_size", "negative_time", "no_column", "not_json"])
def test_garbled_record_fails(col16, tmp_path, monkeypatch, damage):
    column = good_column()
    if damage == "drop_timing_key":
        del column["timing"]["t_rwl_ns"]
    elif damage == "string_size":
        column["sizes"]["hi_w_um"] = "5"
    elif damage == "negative_time":
        column["timing"]["t_se_ns"] = -0.1
    write_record(tmp_path, column)
    path = tmp_path / "build" / "col16" / "sizing.json"
    if damage == "no_column":
        path.write_text(json.dumps({"sense": {}}))
    elif damage == "not_json":
        path.write_text("{ column")
    monkeypatch.chdir(tmp_path)
    print(f"record damaged by {damage}")
    with pytest.raises(RuntimeError, match="garbled sizing record"):
        zs_column.record(col16)


# ---- read outcomes in the t_se loop ----

def outcome(bit, swing=None, message=""):
    cycle = SimpleNamespace(bit=bit)
    return cycle, (None if swing is None else SimpleNamespace(se_swing_mv=swing)), message


@pytest.mark.parametrize("far, near", [(120.0, 180.0), (180.0, 120.0)])
def test_read1_swing_is_the_least_of_the_reads_of_1(far, near):
    reads = [outcome(0, 5.0), outcome(0, 90.0), outcome(1, far), outcome(1, near)]
    found = column_sizing.read1_swing_mv(reads)
    print(f"read 1 swings {far} and {near} mV: {found} mV")
    assert found == 120.0


def test_a_wrong_read1_counts_as_no_swing():
    assert column_sizing.read1_swing_mv([outcome(1, 200.0), outcome(1, None, "wrong read")]) == 0.0


def test_a_wrong_read0_does_not_touch_the_swing():
    reads = [outcome(0, None, "far read 0: wrong read"), outcome(1, 200.0), outcome(1, 150.0)]
    assert column_sizing.read1_swing_mv(reads) == 150.0
    assert column_sizing.read0_misreads(reads) == ["far read 0: wrong read"]


def test_outcomes_without_a_read1_fail():
    with pytest.raises(SizingError, match="no read 1"):
        column_sizing.read1_swing_mv([outcome(0, 10.0)])


@pytest.mark.parametrize("first, second", [(1.5, 4.0), (4.0, 1.5)])
def test_restore_is_the_largest_shortfall_of_the_reads(first, second):
    reads = [(SimpleNamespace(bit=0), SimpleNamespace(restore_mv=first), ""),
             (SimpleNamespace(bit=1), SimpleNamespace(restore_mv=second), "")]
    print(f"shortfalls {first} and {second} mV: {column_sizing.restore_mv(reads)} mV")
    assert column_sizing.restore_mv(reads) == 4.0


def test_a_wrong_read_counts_as_never_restored():
    reads = [(SimpleNamespace(bit=0), SimpleNamespace(restore_mv=0.5), ""), (SimpleNamespace(bit=1), None, "wrong")]
    assert column_sizing.restore_mv(reads) == float("inf")


# ---- reuse of a sizing with the same inputs ----

def test_search_key_follows_its_inputs(monkeypatch):
    monkeypatch.chdir(ROOT)
    cfg = config.load(ROOT / "configs/col16.toml")

    class Folder:
        folder = FIXTURE

    cell = {"cell": {"pd_w_um": 0.42}, "box_um": [3.115, 4.55], "by_condition": {"ss": {"read_current_ua": 50.8}}}
    latch = {"sizes": {"np_w_um": 1.5}, "bench": {"c_hi_ff": 74.622}}
    bounds = {"read_access": 3.0, "read0_energy_ratio": 0.6}
    driver = {"sizes": {"pd_w_um": 3.0}, "timing": {"t_wwl_ns": 0.17}}
    key = column_sizing.search_key(cfg, Folder, cell, latch, bounds, driver)
    assert key == column_sizing.search_key(cfg, Folder, json.loads(json.dumps(cell)), dict(latch), dict(bounds),
                                           json.loads(json.dumps(driver)))
    assert key != column_sizing.search_key(cfg, Folder, {**cell, "cell": {"pd_w_um": 0.55}}, latch, bounds, driver)
    assert key != column_sizing.search_key(cfg, Folder, cell, {**latch, "sizes": {"np_w_um": 1.0}}, bounds, driver)
    assert key != column_sizing.search_key(cfg, Folder, cell, latch, {**bounds, "read0_energy_ratio": 0.5}, driver)
    assert key != column_sizing.search_key(cfg, Folder, cell, latch, bounds, {**driver, "timing": {"t_wwl_ns": 0.2}})


def test_a_sizing_of_the_same_inputs_is_read_back(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    cfg = config.load(ROOT / "configs/col16.toml")

    class Folder:
        folder = FIXTURE

    cell = {"cell": {"pd_w_um": 0.42}, "box_um": [3.115, 4.55], "by_condition": {}}
    latch, bounds, driver = {"sizes": {}}, {"read0_energy_ratio": 0.6}, {"sizes": {}, "timing": {}}
    load = {"sw_n_w_um": 10.0}
    key = column_sizing.search_key(cfg, Folder, cell, latch, bounds, {**driver, "mim": load})
    # Each stand-in switch keeps its own saved sizing, so that sizing the column again for more switch copies
    # leaves the first one in place
    (tmp_path / "search-sw10um.json").write_text(json.dumps({"key": key, "record": {"sizes": {"pre_w_um": 1.5}}}))
    (tmp_path / "search-sw20um.json").write_text(json.dumps({"key": "another", "record": {"sizes": {"pre_w_um": 3}}}))
    found = column_sizing.size(cfg, Folder, cell, latch, bounds, driver, tmp_path, load)
    print(f"read back: {found}")
    assert found == {"sizes": {"pre_w_um": 1.5}}


# ---- the column's side of the latch's trip bench ----

def committed_col16():
    cfg = config.load(ROOT / "configs/col16.toml")
    record = json.loads((ROOT / "designs/col16/sizing.json").read_text())
    return cfg, record, mim_sizing.read_stand_in(cfg.grid, record["mim"]["switch_copies"])


def test_trip_side_leaves_out_the_latch_and_the_precharge_pair(tmp_path, monkeypatch):
    # The committed col16 sizing at tt, 1.62 V, 27 C: the load on HI and RBL without the latch and its precharge
    # pair lies under the load with them, by the latch's pass devices and the precharge drains, and over the wire
    monkeypatch.chdir(ROOT)
    cfg, record, stand_in = committed_col16()
    sizes = record["column"]["sizes"]
    point = Condition("tt", 1.62, 27.0)
    loads = {latch: column_sizing.loads_ff(cfg, record, record["sense"]["sizes"] if latch else None, record["wdrv"],
                                           stand_in, sizes, [point], tmp_path / str(latch), latch)[point.name]
             for latch in (True, False)}
    print(f"with the latch and the pair: {loads[True]}; without: {loads[False]}")
    for node in ("rbl", "hi"):
        dropped = loads[True][f"{node}_ff"] - loads[False][f"{node}_ff"]
        assert 1.0 < dropped < 20.0
        assert loads[False][f"{node}_ff"] > loads[False][f"{node}_wire_ff"]


# Take the AC deck's elements and biases less its test sources, so that both decks load each node alike
CAP_BIASES = predict.CAP_DECK[predict.CAP_DECK.index("\n") + 1:predict.CAP_DECK.index("irbl ")]

# Draw a constant current from one node and time a small fall from its bias, C = I dt / dV. The 1 H bias
# inductor keeps its DC current over the few ns of the run, so all of the step's charge leaves the node.
DRAW_DECK = "* capacitance of {node} between reads from a current step\n" + CAP_BIASES + """\
idraw {node} 0 pwl(0 0 {start:g}n 0 {started:g}n {draw_ua:g}u)
.control
tran {step:g}p {stop:g}n
meas tran t_upper when v({node})={upper:g} fall=1
meas tran t_lower when v({node})={lower:g} fall=1
let c_ff = 1e15 * {draw_ua:g}e-6 * (t_lower - t_upper) / {swing:g}
echo "drawn_cap $&c_ff"
.endc
.end
"""

# Current step (uA), its start and edge (ns), and the fall (V) timed once the node is 10 mV down
DRAW_UA = 5.0
DRAW_START_NS = 0.1
DRAW_EDGE_NS = 0.01
DRAW_OFFSET_V = 0.01
DRAW_SWING_V = 0.03

# Band between the current step and the AC figure
DRAW_BAND = 0.03


def drawn_ff(job, log):
    found = re.findall(r"^drawn_cap (\S+)$", log, re.M)
    if len(found) != 1:
        raise predict.ColumnError(f"{job.folder}: the current step printed no drawn_cap line")
    return float(found[0])


def drawn_capacitances_ff(cfg, record, stand_in, point, folder):
    rows, sizes = cfg.rows, record["column"]["sizes"]
    wire = predict.wires(rows, record["box_um"][1])
    rails = ([f"vrwl{row} RWL[{row}] RWLS 0" for row in range(rows)]
             + [f"vwwl{row} WWL[{row}] WWLS 0" for row in range(rows)])
    held = [f"vhold_{net} {net} VDD 0" for net in ("SA_OUT", "SA_OUTB")]
    upper = point.vdd - DRAW_OFFSET_V

    # One run a node, each in its own folder
    jobs = [ngspice.Job(folder / f"draw_{node.lower()}", DRAW_DECK.format(
        node=node, head="\n".join(predict._head(cfg, point)),
        netlists=predict.netlists(rows, record["cell"], None, sizes, {}, record["wdrv"]["sizes"],
                                  stand_in).rstrip("\n"),
        wire="\n".join(f"cwire_{net} {net} VSS {value:.4f}f" for net, value in wire.items()),
        vdd=point.vdd, rails="\n".join(rails), body="\n".join(predict.body(rows, sizes, latch=False) + held),
        henry=predict.BIAS_HENRY, cmode=0, rbl_bias=point.vdd, draw_ua=DRAW_UA, start=DRAW_START_NS,
        started=DRAW_START_NS + DRAW_EDGE_NS, step=1, stop=2, upper=upper, lower=upper - DRAW_SWING_V,
        swing=DRAW_SWING_V)) for node in ("RBL", "HI")]
    return dict(zip(("rbl", "hi"), ngspice.run_all(jobs, reduce=drawn_ff, vectors=False)))


def test_trip_side_loads_against_a_current_step(tmp_path, monkeypatch):
    # The two nodes' loads must lie further apart than the band, so that a swap of HI for RBL fails too
    monkeypatch.chdir(ROOT)
    cfg, record, stand_in = committed_col16()
    point = Condition("tt", cfg.supply["vdd_min_v"], cfg.temperature["temp_nom_c"])
    side = column_sizing.trip_side(cfg, record, record["wdrv"], stand_in, record["column"]["sizes"], tmp_path / "ac")
    ac = {"rbl": side["c_rbl_ff"], "hi": side["c_hi_ff"]}
    drawn = drawn_capacitances_ff(cfg, record, stand_in, point, tmp_path)
    print(f"load without the latch at {point.name}: AC {ac} fF, current step {drawn} fF")
    assert abs(ac["hi"] / ac["rbl"] - 1) > 2 * DRAW_BAND
    for node in ("rbl", "hi"):
        assert drawn[node] == pytest.approx(ac[node], rel=DRAW_BAND)


def test_trip_side_current_step_without_its_line_fails(tmp_path):
    log = "t_upper             =  2.534951e-10\nt_lower             =  6.985571e-10\n"
    with pytest.raises(predict.ColumnError, match="no drawn_cap line"):
        drawn_ff(ngspice.Job(tmp_path / "draw_hi", ""), log)
