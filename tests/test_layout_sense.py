"""zs_sense layout tests."""

import random
import subprocess
import time
from pathlib import Path

import pytest

from khurel import config, layout
from khurel.cells import zs_sense

ROOT = Path(__file__).resolve().parents[1]
COL16 = config.load(ROOT / "configs/col16.toml")
PAIRS = ("pass", "pp", "np", "tail", "dzs", "foot")
PMOS = ("pass", "pp")


def uniform(width, length):
    return {f"{pair}_{side}_um": width if side == "w" else length for pair in PAIRS for side in ("w", "l")}


# Pick random sets from the configuration's device grid with a fixed seed
def grid_sets(count, seed=16):
    chooser = random.Random(seed)
    sets = {}
    for index in range(count):
        sizes = {}
        for pair in PAIRS:
            kind = "pmos" if pair in PMOS else "nmos"
            sizes[f"{pair}_w_um"] = chooser.choice(COL16.grid[f"{kind}_w_um"])
            sizes[f"{pair}_l_um"] = chooser.choice(COL16.grid[f"{kind}_l_um"])
        sets[f"grid-{index}"] = sizes
    return sets


DRAWN = {
    "least": uniform(0.42, 0.15),
    "largest": uniform(5.0, 1.0),
    "mixed": {"pass_w_um": 1.5, "pass_l_um": 0.15, "pp_w_um": 0.84, "pp_l_um": 0.5, "np_w_um": 1.0,
              "np_l_um": 0.5, "tail_w_um": 1.0, "tail_l_um": 0.15, "dzs_w_um": 0.84, "dzs_l_um": 0.35,
              "foot_w_um": 0.42, "foot_l_um": 0.5},
    **grid_sets(4),
}

# Map each net to its mirror image across the latch's centre line
MIRROR = {"OUT": "OUTB", "OUTB": "OUT", "INP": "INN", "INN": "INP"}
MATCHED = (("MPI", "MPIB"), ("MP1", "MP2"), ("MN1", "MN2"), ("MND", "MNM"))

EXTRACT_TCL = "load zs_sense\nextract all\next2spice lvs\next2spice\nquit -noprompt\n"


def extract(mag_dir):
    rc = COL16.pdk_dir / "libs.tech/magic" / f"{COL16.pdk_dir.name}.magicrc"
    (mag_dir / "extract.tcl").write_text(EXTRACT_TCL)
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], cwd=mag_dir,
                          capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    netlist = mag_dir / "zs_sense.spice"
    assert done.returncode == 0 and netlist.is_file(), done.stdout[-2000:] + done.stderr[-2000:]
    return netlist


def reference(sizes, path, drop=(), widths=None):
    lines = ["* zs_sense reference from khurel.cells.zs_sense.DEVICES",
             f".subckt zs_sense {' '.join(port for port, _ in zs_sense.PORTS)}"]
    for name, model, drain, gate, source, bulk, width, length in zs_sense.DEVICES:
        if name in drop:
            continue
        w = (widths or {}).get(name, sizes[width])
        lines.append(f"X{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} w={w} l={sizes[length]}")
    path.write_text("\n".join(lines + [".ends", ""]))
    return path


def compare(netlist, golden):
    setup = COL16.pdk_dir / "libs.tech/netgen" / f"{COL16.pdk_dir.name}_setup.tcl"
    done = subprocess.run(["netgen", "-batch", "lvs", f"{netlist.name} zs_sense", f"{golden.name} zs_sense",
                           str(setup), f"{golden.stem}.out"], cwd=netlist.parent, capture_output=True, text=True,
                          timeout=300, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stderr[-2000:]
    return done.stdout


def matches(report):
    return "Circuits match uniquely." in report and "Property errors were found" not in report


# Read the extracted devices with their terminals, sizes and diffusion areas
def devices(netlist):
    found = []
    for line in netlist.read_text().splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        values = dict(word.split("=") for word in words[6:])
        found.append({"drain": words[1], "gate": words[2], "source": words[3], "model": words[5],
                      "w": float(values["w"]), "l": float(values["l"]),
                      "diffusion": {words[1]: (float(values["ad"]), float(values["pd"])),
                                    words[3]: (float(values["as"]), float(values["ps"]))}})
    return found


def by_name(netlist):
    found = devices(netlist)
    named = {}
    for name, model, drain, gate, source, _, _, _ in zs_sense.DEVICES:
        [device] = [entry for entry in found if entry["model"].endswith(model) and entry["gate"] == gate
                    and {entry["drain"], entry["source"]} == {drain, source}]
        named[name] = device
    return named


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    cache = {}

    # Draw and extract a set once per module
    def build(name):
        if name not in cache:
            folder = tmp_path_factory.mktemp(name)
            started = time.monotonic()
            width, height, errors = layout.draw("zs_sense", dict(DRAWN[name]), folder, "configs/col16.toml",
                                                COL16.pdk_dir)
            netlist = extract(folder / "mag")
            print(f"{name}: drawn {width:.3f} x {height:.3f} um and extracted in "
                  f"{time.monotonic() - started:.1f} s, {errors} Magic DRC errors")
            cache[name] = (width, height, errors, netlist)
        return cache[name]

    return build


def test_place_answers_each_set_in_order():
    names = list(DRAWN)
    boxes = layout.place("zs_sense", [DRAWN[name] for name in names])
    for name, box in zip(names, boxes):
        print(f"{name}: placed {box[0]:.3f} x {box[1]:.3f} um")
    assert all(isinstance(box, tuple) and box[0] > 0 and box[1] > 0 for box in boxes)
    assert boxes[names.index("largest")][1] > boxes[names.index("least")][1]


@pytest.mark.parametrize("change, says", [
    ({"np_l_um": None}, "np_l_um missing"),
    ({"pp_w_um": "wide"}, "not a number"),
    ({"dzs_w_um": 0.843}, "off the 0.005 um grid"),
    ({"tail_w_um": 0.4}, "outside 0.42 to 5.0 um"),
    ({"foot_l_um": 1.5}, "outside 0.15 to 1.0 um"),
])
def test_place_refuses_sizes_outside_the_template(change, says):
    sizes = dict(DRAWN["least"])
    for key, value in change.items():
        if value is None:
            del sizes[key]
        else:
            sizes[key] = value
    [answer] = layout.place("zs_sense", [sizes])
    print(f"{change}: {answer}")
    assert isinstance(answer, str) and says in answer


@pytest.mark.parametrize("name", DRAWN)
def test_drawn_clean_and_as_the_circuit(built, name):
    width, height, errors, netlist = built(name)
    [placed] = layout.place("zs_sense", [DRAWN[name]])
    print(f"{name}: placed {placed[0]:.3f} x {placed[1]:.3f} um, area {width * height:.2f} um2")
    assert errors == 0
    assert (width, height) == pytest.approx(placed, abs=1e-6)

    # Check the ports and their order
    header = next(line for line in netlist.read_text().splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == [port for port, _ in zs_sense.PORTS]

    # Compare with the circuit in netgen
    started = time.monotonic()
    report = compare(netlist, reference(DRAWN[name], netlist.parent / "reference.spice"))
    print(f"{name}: netgen {'matches' if matches(report) else 'differs'} in {time.monotonic() - started:.2f} s")
    assert matches(report), report[-3000:]


@pytest.mark.parametrize("name", ["least", "mixed", "largest"])
def test_matched_pairs_are_drawn_alike(built, name):
    named = by_name(built(name)[3])
    for left, right in MATCHED:
        one, other = named[left], named[right]
        print(f"{name}: {left} {one['diffusion']} against {right} {other['diffusion']}")
        assert (one["w"], one["l"]) == (other["w"], other["l"])
        for net, (area, perimeter) in one["diffusion"].items():
            assert other["diffusion"][MIRROR.get(net, net)] == pytest.approx((area, perimeter), abs=1e-9)


def test_lvs_catches_a_wrong_width_and_a_missing_device(built):
    sizes = DRAWN["mixed"]
    netlist = built("mixed")[3]
    wrong = dict(MPI=sizes["pass_w_um"] + 0.05)
    report = compare(netlist, reference(sizes, netlist.parent / "wrong_width.spice", widths=wrong))
    print(f"MPI at {wrong['MPI']:.2f} um: {'property errors' if 'Property errors' in report else 'no property errors'}")
    assert not matches(report) and "Property errors were found" in report
    report = compare(netlist, reference(sizes, netlist.parent / "without_mnd.spice", drop=("MND",)))
    print(f"without MND: {'matches' if matches(report) else 'differs'}")
    assert "Circuits match uniquely." not in report
