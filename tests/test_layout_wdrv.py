"""zs_wdrv layout tests."""

import subprocess
import time
from pathlib import Path

import pytest

from khurel import config, layout
from khurel.cells import zs_wdrv

ROOT = Path(__file__).resolve().parents[1]
COL16 = config.load(ROOT / "configs/col16.toml")

# Sizes of the placeholder sizing record, in um
PLACEHOLDER = {"pd_w_um": 1.0, "pd_l_um": 0.15, "pu_w_um": 0.84, "pu_l_um": 0.15,
               "inv_n_w_um": 0.42, "inv_n_l_um": 0.15, "inv_p_w_um": 0.84, "inv_p_l_um": 0.15}

DRAWN = {
    "placeholder": PLACEHOLDER,
    "strong-pull-down": dict(PLACEHOLDER, pd_w_um=5.0, pu_w_um=0.42),
    "long": dict(PLACEHOLDER, pd_w_um=0.42, pd_l_um=1.0, pu_w_um=5.0, pu_l_um=0.5),
    "largest": {key: 5.0 if key.endswith("_w_um") else 1.0 for key in zs_wdrv.SIZE_KEYS},
}

EXTRACT_TCL = "load zs_wdrv\nextract all\next2spice lvs\next2spice\nquit -noprompt\n"


def extract(mag_dir):
    rc = COL16.pdk_dir / "libs.tech/magic" / f"{COL16.pdk_dir.name}.magicrc"
    (mag_dir / "extract.tcl").write_text(EXTRACT_TCL)
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], cwd=mag_dir,
                          capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    netlist = mag_dir / "zs_wdrv.spice"
    assert done.returncode == 0 and netlist.is_file(), done.stdout[-2000:] + done.stderr[-2000:]
    return netlist


def reference(sizes, path):
    lines = ["* zs_wdrv reference from khurel.cells.zs_wdrv.DEVICES",
             f".subckt zs_wdrv {' '.join(port for port, _ in zs_wdrv.PORTS)}"]
    for name, model, drain, gate, source, bulk, width, length in zs_wdrv.DEVICES:
        lines.append(f"X{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} w={sizes[width]} "
                     f"l={sizes[length]}")
    path.write_text("\n".join(lines + [".ends", ""]))
    return path


def compare(netlist, golden):
    setup = COL16.pdk_dir / "libs.tech/netgen" / f"{COL16.pdk_dir.name}_setup.tcl"
    done = subprocess.run(["netgen", "-batch", "lvs", f"{netlist.name} zs_wdrv", f"{golden.name} zs_wdrv",
                           str(setup), f"{golden.stem}.out"], cwd=netlist.parent, capture_output=True, text=True,
                          timeout=300, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stderr[-2000:]
    return done.stdout


# Read the port labels of a saved cell as layer and box in um
def pins(mag):
    found = {}
    for line in mag.read_text().splitlines():
        words = line.split()
        if words and words[0] == "rlabel":
            found[words[-1]] = (words[1], *(int(value) / 200.0 for value in words[2:6]))
    return found


def test_place_answers_each_set_in_order():
    names = list(DRAWN)
    boxes = layout.place("zs_wdrv", [DRAWN[name] for name in names])
    for name, box in zip(names, boxes):
        print(f"{name}: placed {box[0]:.3f} x {box[1]:.3f} um")
    assert all(isinstance(box, tuple) for box in boxes)
    placeholder, strong, long, largest = boxes
    assert strong[1] > placeholder[1] and strong[0] == placeholder[0]
    assert long[0] > placeholder[0]
    assert largest[0] >= long[0] and largest[1] > strong[1]


@pytest.mark.parametrize("change, says", [
    ({"pu_l_um": None}, "pu_l_um missing"),
    ({"pd_w_um": "wide"}, "pd_w_um is wide, not a number"),
    ({"pd_w_um": 0.843}, "pd_w_um 0.843 um is off the 0.005 um grid"),
    ({"inv_n_l_um": 0.152}, "inv_n_l_um 0.152 um is off the 0.005 um grid"),
    ({"pu_w_um": 0.4}, "pu_w_um 0.400 um is outside 0.42 to 5.0 um"),
    ({"pd_w_um": 5.5}, "pd_w_um 5.500 um is outside 0.42 to 5.0 um"),
    ({"pd_l_um": 1.5}, "pd_l_um 1.500 um is outside 0.15 to 1.0 um"),
    ({"inv_p_l_um": 0.1}, "inv_p_l_um 0.100 um is outside 0.15 to 1.0 um"),
])
def test_place_refuses_sizes_outside_the_template(change, says):
    sizes = dict(PLACEHOLDER)
    for key, value in change.items():
        if value is None:
            del sizes[key]
        else:
            sizes[key] = value
    [answer] = layout.place("zs_wdrv", [sizes])
    print(f"{change}: {answer}")
    assert isinstance(answer, str) and says in answer


@pytest.mark.parametrize("name", DRAWN)
def test_drawn_clean_and_as_the_circuit(tmp_path, name):
    sizes = DRAWN[name]
    started = time.monotonic()
    width, height, errors = layout.draw("zs_wdrv", dict(sizes), tmp_path, "configs/col16.toml", COL16.pdk_dir)
    netlist = extract(tmp_path / "mag")
    [placed] = layout.place("zs_wdrv", [sizes])
    print(f"{name}: drawn {width:.3f} x {height:.3f} um and extracted in {time.monotonic() - started:.1f} s, "
          f"{errors} Magic DRC errors")
    assert errors == 0
    assert (width, height) == pytest.approx(placed, abs=1e-6)

    # Check the ports, their order and the write bitlines at the top edge in metal2
    header = next(line for line in netlist.read_text().splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == [port for port, _ in zs_wdrv.PORTS]
    found = pins(tmp_path / "mag" / "zs_wdrv.mag")
    for port in ("WBL", "WBLB"):
        layer, _, _, _, top = found[port]
        print(f"{name}: {port} on {layer}, {height - top:.3f} um under the top edge")
        assert layer == "metal2" and height - top < 0.05
    for port in ("D", "WE"):
        layer, left, _, _, _ = found[port]
        assert layer in ("metal1", "metal2") and left < 0.05

    # Compare with the circuit in netgen
    report = compare(netlist, reference(sizes, tmp_path / "mag" / "reference.spice"))
    matched = "Circuits match uniquely." in report and "Property errors were found" not in report
    print(f"{name}: netgen {'matches' if matched else 'differs'}")
    assert matched, report[-3000:]
