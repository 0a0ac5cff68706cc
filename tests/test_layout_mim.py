"""mim_load layout tests."""

import re
import subprocess
import time
from pathlib import Path

import pytest

from khurel import config, layout
from khurel.cells import mim_load

ROOT = Path(__file__).resolve().parents[1]
COL16 = config.load(ROOT / "configs/col16.toml")

# Sizes of the hand-written sizing record, in um
PLACEHOLDER = {"sw_n_w_um": 5.0, "sw_n_l_um": 0.15, "sw_p_w_um": 5.0, "sw_p_l_um": 0.15, "pre_w_um": 1.0,
               "pre_l_um": 0.15, "mim_w_um": 4.0, "mim_l_um": 40.0}

DRAWN = {
    "placeholder": PLACEHOLDER,
    "least": {**{key: 0.42 if key.endswith("_w_um") else 0.15 for key in mim_load.SIZE_KEYS},
              "mim_w_um": 2.0, "mim_l_um": 5.0},
    "long": dict(PLACEHOLDER, sw_n_l_um=1.0, sw_p_l_um=0.5, pre_w_um=5.0, pre_l_um=1.0, mim_l_um=70.0),
    "unequal": dict(PLACEHOLDER, sw_n_w_um=0.84, sw_p_w_um=3.0, pre_w_um=0.42, sw_p_l_um=0.25, mim_l_um=12.5),
    "wide-mim": dict(PLACEHOLDER, mim_w_um=10.0, mim_l_um=20.0),
    "shared-rows": dict(PLACEHOLDER, sw_n_w_um=0.42, sw_p_w_um=0.42, row_n_um=0.84, row_p_um=1.5),
    "wide-switch": dict(PLACEHOLDER, sw_n_w_um=15.0, sw_p_w_um=20.0),
    "wide-unequal": dict(PLACEHOLDER, sw_n_w_um=10.0, sw_p_w_um=17.0, sw_n_l_um=0.5, row_n_um=0.84),
}

# Flatten before extracting, as signoff does, so the netlist is one subcircuit
EXTRACT_TCL = ("load mim_load\nflatten mim_load_flat\nload mim_load_flat\nextract all\next2spice lvs\n"
               "ext2spice\nquit -noprompt\n")


def extract(mag_dir):
    rc = COL16.pdk_dir / "libs.tech/magic" / f"{COL16.pdk_dir.name}.magicrc"
    (mag_dir / "extract.tcl").write_text(EXTRACT_TCL)
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], cwd=mag_dir,
                          capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    netlist = mag_dir / "mim_load_flat.spice"
    assert done.returncode == 0 and netlist.is_file(), done.stdout[-2000:] + done.stderr[-2000:]
    return netlist


def reference(sizes, path):
    lines = ["* mim_load reference from khurel.cells.mim_load.DEVICES and CAPACITOR",
             f".subckt mim_load {' '.join(port for port, _ in mim_load.PORTS)}"]
    for name, model, drain, gate, source, bulk, width, length in mim_load.DEVICES:
        lines.append(f"X{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} w={sizes[width]} "
                     f"l={sizes[length]}")
    name, top, bottom, width, length = mim_load.CAPACITOR
    lines.append(f"X{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={sizes[width]} l={sizes[length]}")
    path.write_text("\n".join(lines + [".ends", ""]))
    return path


def compare(netlist, golden):
    setup = COL16.pdk_dir / "libs.tech/netgen" / f"{COL16.pdk_dir.name}_setup.tcl"
    done = subprocess.run(["netgen", "-batch", "lvs", f"{netlist.name} mim_load_flat", f"{golden.name} mim_load",
                           str(setup), f"{golden.stem}.out"], cwd=netlist.parent, capture_output=True, text=True,
                          timeout=300, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stderr[-2000:]
    return (netlist.parent / f"{golden.stem}.out").read_text()


# Read the labels of a saved cell as layer and box in um, and its port indices
def pins(mag):
    found, ports, last = {}, {}, None
    for line in mag.read_text().splitlines():
        words = line.split()
        if words and words[0] == "rlabel":
            last = words[-1]
            found[last] = (words[1], *(int(value) / 200.0 for value in words[2:6]))
        elif words and words[0] == "port" and last:
            ports[last] = int(words[1])
    return found, ports


def test_wide_switch_grows_the_block_sideways_only():
    narrow, wide, widest = layout.place("mim_load", [dict(PLACEHOLDER, mim_w_um=2.0),
                                                     dict(PLACEHOLDER, mim_w_um=2.0, sw_n_w_um=15.0, sw_p_w_um=15.0),
                                                     dict(PLACEHOLDER, mim_w_um=2.0, sw_n_w_um=20.0, sw_p_w_um=20.0)])
    print(f"switch 5 um {narrow}, 15 um {wide}, 20 um {widest}")
    assert wide[1] == widest[1] == pytest.approx(narrow[1], abs=1e-6)
    assert narrow[0] < wide[0] and widest[0] == pytest.approx(wide[0] + 0.44, abs=1e-6)


def test_place_answers_each_set_in_order():
    names = list(DRAWN)
    boxes = layout.place("mim_load", [DRAWN[name] for name in names])
    for name, box in zip(names, boxes):
        print(f"{name}: placed {box[0]:.3f} x {box[1]:.3f} um")
    assert all(isinstance(box, tuple) for box in boxes)
    placed = dict(zip(names, boxes))
    assert placed["long"][1] == pytest.approx(placed["placeholder"][1] + 30.0, abs=1e-6)
    assert placed["wide-mim"] == pytest.approx((placed["placeholder"][0] + 6.0, placed["placeholder"][1] - 20.0),
                                               abs=1e-6)


def test_row_heights_only_ever_raise_the_block():
    small = dict(PLACEHOLDER, sw_n_w_um=0.42, sw_p_w_um=0.42, pre_w_um=0.42)
    plain, shared, covered = layout.place("mim_load", [small, dict(small, row_n_um=0.84, row_p_um=1.5),
                                                       dict(small, row_n_um=0.3, row_p_um=0.3)])
    print(f"plain {plain}, rows raised {shared}, rows already covered {covered}")
    assert shared[1] == pytest.approx(plain[1] + (0.84 - 0.42) + (1.5 - 0.42), abs=1e-6)
    assert covered == plain


@pytest.mark.parametrize("change, says", [
    ({"mim_l_um": None}, "mim_l_um missing"),
    ({"sw_n_w_um": "wide"}, "sw_n_w_um is wide, not a number"),
    ({"sw_p_w_um": 0.843}, "sw_p_w_um 0.843 um is off the 0.005 um grid"),
    ({"pre_w_um": 0.4}, "pre_w_um 0.400 um is outside 0.42 to 5.0 um"),
    ({"pre_w_um": 5.5}, "pre_w_um 5.500 um is outside 0.42 to 5.0 um"),
    ({"sw_n_w_um": 20.5}, "sw_n_w_um 20.500 um is outside 0.42 to 20.0 um"),
    ({"sw_p_w_um": 5.045}, "width 5.045 um does not split into equal fingers"),
    ({"sw_n_l_um": 1.5}, "sw_n_l_um 1.500 um is outside 0.15 to 1.0 um"),
    ({"mim_w_um": 1.5}, "mim_w_um 1.500 um is outside 2.0 to 10.0 um"),
    ({"mim_l_um": 120.0}, "mim_l_um 120.000 um is outside 2.0 to 100.0 um"),
    ({"row_p_um": 6.0}, "row_p_um is 6.000, not a row height"),
])
def test_place_refuses_sizes_outside_the_template(change, says):
    sizes = dict(PLACEHOLDER)
    for key, value in change.items():
        if value is None:
            del sizes[key]
        else:
            sizes[key] = value
    [answer] = layout.place("mim_load", [sizes])
    print(f"{change}: {answer}")
    assert isinstance(answer, str) and says in answer


@pytest.mark.parametrize("name", DRAWN)
def test_drawn_clean_and_as_the_circuit(tmp_path, name):
    sizes = DRAWN[name]
    started = time.monotonic()
    width, height, errors = layout.draw("mim_load", dict(sizes), tmp_path, "configs/col16.toml", COL16.pdk_dir)
    mag_dir = tmp_path / "mag"
    netlist = extract(mag_dir)
    [placed] = layout.place("mim_load", [sizes])
    print(f"{name}: drawn {width:.3f} x {height:.3f} um and extracted in {time.monotonic() - started:.1f} s, "
          f"{errors} Magic DRC errors")
    assert errors == 0
    assert (width, height) == pytest.approx(placed, abs=1e-6)

    # Check the ports on metal in the top cell, in the schematic's order
    header = next(line for line in netlist.read_text().splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == [port for port, _ in mim_load.PORTS]
    found, order = pins(mag_dir / "mim_load.mag")
    print(f"{name}: ports {order}")
    assert order == {port: index for index, (port, _) in enumerate(mim_load.PORTS, start=1)}
    assert all(found[port][0] in ("metal1", "metal2") for port in order)

    # Check the parts that zs_column places on their own, and their pins
    block, _ = pins(mag_dir / "mim_load_sw.mag")
    plate, _ = pins(mag_dir / "mim_load_cap.mag")
    print(f"{name}: block pins {sorted(block)}, MiM pins {sorted(plate)}")
    assert set(block) == {"RBL", "PRE_N", "CMODE", "CMODE_N", "MIM", "VDD", "VSS"}
    assert plate["MIM"][0] == "metal4" and plate["VSS"][0] == "metal3"

    # Check the MiM's drawn size and compare with the circuit in netgen
    mim = re.search(r"(?m)^X\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 l=(\S+) w=(\S+)", netlist.read_text())
    assert mim and (float(mim[4]), float(mim[3])) == (sizes["mim_w_um"], sizes["mim_l_um"])
    report = compare(netlist, reference(sizes, mag_dir / "reference.spice"))
    matched = "Circuits match uniquely." in report and "Property errors were found" not in report
    print(f"{name}: netgen {'matches' if matched else 'differs'}")
    assert matched, report[-3000:]


# Sizes of col16's sizing record for the cells that zs_column places, in um
COLUMN_CELLS = {
    "zs_cell": {"pd_w_um": 0.42, "pd_l_um": 0.15, "pu_w_um": 0.42, "pu_l_um": 0.15, "wa_w_um": 0.42,
                "wa_l_um": 0.18, "ra_w_um": 0.42, "ra_l_um": 0.18},
    "zs_array": {"rows": 16},
    "zs_sense": {"pass_w_um": 0.84, "pass_l_um": 0.15, "pp_w_um": 0.42, "pp_l_um": 0.15, "np_w_um": 1.5,
                 "np_l_um": 0.5, "tail_w_um": 1.5, "tail_l_um": 0.15, "dzs_w_um": 0.42, "dzs_l_um": 0.15,
                 "foot_w_um": 0.42, "foot_l_um": 1.0},
    "zs_wdrv": {"pd_w_um": 3.0, "pd_l_um": 0.15, "pu_w_um": 0.84, "pu_l_um": 0.15, "inv_n_w_um": 0.42,
                "inv_n_l_um": 0.15, "inv_p_w_um": 0.84, "inv_p_l_um": 0.15},
}
COLUMN = {"rows": 16, "pre_w_um": 1.5, "pre_l_um": 0.15, "hi_w_um": 5.0, "hi_l_um": 0.5, "inv_n_w_um": 0.42,
          "inv_n_l_um": 0.15, "inv_p_w_um": 0.84, "inv_p_l_um": 0.15, "dummy_n_w_um": 5.0, "dummy_n_l_um": 0.15,
          "dummy_p_w_um": 5.0, "dummy_p_l_um": 0.15}

# Column box with 5 um fingers in the HI dummies' band and the PRE_N gate band over the array, in um
COLUMN_BOX = (5.9, 129.735)

# HI dummy sizes (MDN width and length, MDP width and length), each drawn with a switch of the same sizes, in um
DUMMIES = [(5.0, 0.15, 5.0, 0.15), (0.42, 0.15, 0.42, 0.15), (5.0, 0.5, 5.0, 0.5), (0.42, 0.5, 5.0, 0.15),
           (10.0, 0.15, 10.0, 0.15), (15.0, 0.15, 15.0, 0.15), (20.0, 0.15, 20.0, 0.15), (20.0, 0.5, 17.0, 0.15)]

COLUMN_EXTRACT_TCL = ("load zs_column\nflatten zs_column_flat\nload zs_column_flat\nextract all\next2spice lvs\n"
                      "ext2spice\nquit -noprompt\n")


@pytest.fixture(scope="module")
def lower_cells(tmp_path_factory):
    build = tmp_path_factory.mktemp("cells")
    for cell, sizes in COLUMN_CELLS.items():
        width, height, errors = layout.draw(cell, dict(sizes), build, "configs/col16.toml", COL16.pdk_dir)
        print(f"{cell}: {width:.3f} x {height:.3f} um, {errors} Magic DRC errors")
        assert errors == 0
    return build / "mag"


# Draw mim_load and then zs_column over the lower cells; returns the column's width, height and DRC errors
def draw_column(lower_cells, build, column, length=40.0):
    (build / "mag").mkdir()
    for mag in lower_cells.glob("*.mag"):
        (build / "mag" / mag.name).write_bytes(mag.read_bytes())
    sizes = dict(PLACEHOLDER, mim_l_um=length, row_n_um=column["inv_n_w_um"], row_p_um=column["inv_p_w_um"],
                 sw_n_w_um=column["dummy_n_w_um"], sw_n_l_um=column["dummy_n_l_um"],
                 sw_p_w_um=column["dummy_p_w_um"], sw_p_l_um=column["dummy_p_l_um"])
    *_, errors = layout.draw("mim_load", sizes, build, "configs/col16.toml", COL16.pdk_dir)
    assert errors == 0
    return layout.draw("zs_column", dict(column), build, "configs/col16.toml", COL16.pdk_dir)


# Extract the flattened column; returns its netlist
def extract_column(mag_dir):
    rc = COL16.pdk_dir / "libs.tech/magic" / f"{COL16.pdk_dir.name}.magicrc"
    (mag_dir / "extract.tcl").write_text(COLUMN_EXTRACT_TCL)
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], cwd=mag_dir,
                          capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return (mag_dir / "zs_column_flat.spice").read_text()


@pytest.mark.parametrize("length", [5.0, 40.0, 70.0])
def test_column_carries_the_mim_over_its_array_at_no_cost(lower_cells, tmp_path, length):
    width, height, errors = draw_column(lower_cells, tmp_path, COLUMN, length)
    print(f"MiM {length} um long: zs_column {width:.3f} x {height:.3f} um, {errors} Magic DRC errors")
    assert errors == 0
    assert (width, height) == pytest.approx(COLUMN_BOX, abs=1e-6)

    # Check that the MiM sits between the array's foot and top
    text = (tmp_path / "mag" / "zs_column.mag").read_text()
    place = re.search(r"use mim_load_cap +\S+\n(?:.*\n)*?transform 1 0 (-?\d+) 0 1 (-?\d+)", text)
    array = re.search(r"use zs_array +\S+\n(?:.*\n)*?transform 1 0 (-?\d+) 0 1 (-?\d+)", text)
    _, _, _, cap_height = (int(value) / 200.0 for value in re.search(
        r"FIXED_BBOX (\S+) (\S+) (\S+) (\S+)", (tmp_path / "mag" / "mim_load_cap.mag").read_text()).groups())
    foot = int(array[2]) / 200.0
    bottom = int(place[2]) / 200.0
    print(f"MiM {length} um long: plate from {bottom:.3f} to {bottom + cap_height:.3f} um, array from {foot:.3f} um")
    assert foot <= bottom and bottom + cap_height <= foot + 16 * 4.55

    # Check that the MiM's top plate reaches the switch and its bottom plate VSS
    netlist = extract_column(tmp_path / "mag")
    [(top, bottom_plate)] = re.findall(r"(?m)^X\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 ", netlist)
    devices = re.findall(r"(?m)^X\S+ (\S+) (\S+) (\S+) \S+ sky130_fd_pr__[np]fet_01v8 ", netlist)
    switches = [device for device in devices if "RBL" in device[::2] and top in device[::2]]
    print(f"MiM {length} um long: plates {top} and {bottom_plate}, switches {switches}")
    assert bottom_plate == "VSS" and len(switches) == 2
    assert {gate.split(".")[-1] for _, gate, _ in switches} == {"CMODE", "CMODE_N"}


@pytest.mark.parametrize("dummy", DUMMIES, ids=lambda sizes: "-".join(f"{size:g}" for size in sizes))
def test_column_hangs_the_switch_copies_on_hi(lower_cells, tmp_path, dummy):
    n_w, n_l, p_w, p_l = dummy
    column = dict(COLUMN, dummy_n_w_um=n_w, dummy_n_l_um=n_l, dummy_p_w_um=p_w, dummy_p_l_um=p_l)
    width, height, errors = draw_column(lower_cells, tmp_path, column)
    print(f"MDN {n_w}/{n_l} um, MDP {p_w}/{p_l} um: zs_column {width:.3f} x {height:.3f} um, {errors} Magic DRC errors")
    assert errors == 0
    assert height <= COLUMN_BOX[1] + 1e-6
    if max(n_w, p_w) <= 15.0 or max(n_l, p_l) == 0.15:
        assert width == pytest.approx(COLUMN_BOX[0], abs=1e-6)

    # Sum the fingers of MDN (HI VSS VDD VSS) and MDP (HI VDD VDD VDD), and of MNS and MPS on RBL
    devices = re.findall(r"(?m)^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__([np])fet_01v8 .*\bw=(\S+) l=(\S+)",
                         extract_column(tmp_path / "mag"))
    found = {}
    for drain, gate, source, bulk, kind, w, l in devices:
        for net in ("HI", "RBL"):
            if net in (drain, source) and drain != source:
                key = (net, kind, gate.split(".")[-1], ({drain, source} - {net}).pop().split(".")[-1], bulk,
                       float(l))
                found[key] = round(found.get(key, 0.0) + float(w), 3)
    print(f"MDN {n_w}/{n_l} um, MDP {p_w}/{p_l} um: devices on HI and RBL {found}")
    assert found[("HI", "n", "VSS", "VDD", "VSS", n_l)] == pytest.approx(n_w)
    assert found[("HI", "p", "VDD", "VDD", "VDD", p_l)] == pytest.approx(p_w)
    switches = {key[1]: total for key, total in found.items() if key[0] == "RBL" and key[2] in ("CMODE", "CMODE_N")}
    assert switches == pytest.approx({"n": n_w, "p": p_w})
