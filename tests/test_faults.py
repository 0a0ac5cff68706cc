"""Planted fault tests."""

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = tomllib.loads((ROOT / "signoff/col16.toml").read_text()).get("fault", [])


def test_col16_declares_the_cell_and_latch_faults():
    names = [fault["name"] for fault in FAULTS]
    print("faults:", names)
    assert "cell_pulldown_at_access_width" in names and "sa_no_equal_pulldown" in names


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_each_patch_says_what_it_is_and_applies(fault, tmp_path):
    patch = ROOT / fault["patch"]
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")

    # Apply to a copy of the sources, as signoff does
    shutil.copytree(ROOT / "src", tmp_path / "src")
    done = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=tmp_path, capture_output=True,
                          text=True)
    print(done.stdout.strip())
    assert done.returncode == 0 and "offset" not in done.stdout and "fuzz" not in done.stdout


def test_the_cell_fault_sets_the_pull_down_to_the_read_access_width(tmp_path):
    fault = next(fault for fault in FAULTS if fault["name"] == "cell_pulldown_at_access_width")
    shutil.copytree(ROOT / "src", tmp_path / "src")
    subprocess.run(["patch", "-p1", "-i", str(ROOT / fault["patch"])], cwd=tmp_path, check=True,
                   capture_output=True)
    text = (tmp_path / "src/khurel/size.py").read_text()
    assert re.search(r'record\(cfg, tables, target, where, dict\(sets\[chosen\], pd_w_um=sets\[chosen\]\["ra_w_um"\]\)',
                     text)

    # Rebuild every file that signoff reads: record, schematic, benches and layout
    stages = re.findall(r"python3 -m khurel (\w+) configs/col16\.toml", fault["build"])
    assert stages == ["size", "schematic", "benches", "layout"]
    assert fault["fails"] == "spec:read_snm"


def test_the_latch_fault_removes_the_equal_input_pull_down_from_schematic_and_layout(tmp_path):
    fault = next(fault for fault in FAULTS if fault["name"] == "sa_no_equal_pulldown")
    shutil.copytree(ROOT / "src", tmp_path / "src")
    subprocess.run(["patch", "-p1", "-i", str(ROOT / fault["patch"])], cwd=tmp_path, check=True,
                   capture_output=True)

    # Load the patched cell module from the copy and list its devices
    probe = "from khurel.cells import zs_sense; print(' '.join(device[0] for device in zs_sense.DEVICES))"
    done = subprocess.run([sys.executable, "-c", probe], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": "src"})
    print(f"patched zs_sense devices: {done.stdout.strip()}")
    assert done.stdout.split() == ["MPI", "MPIB", "MP1", "MP2", "MN1", "MN2", "MNT"]
    tcl = (tmp_path / "src/khurel/layout/zs_sense.tcl").read_text()
    assert "erase ndiff" in tcl and "erase ndc" in tcl

    # Rebuild the schematic, benches and layout, and keep the sizing record as it is
    stages = re.findall(r"python3 -m khurel (\w+) configs/col16\.toml", fault["build"])
    assert stages == ["schematic", "benches", "layout"]
    assert fault["fails"] == "spec:read0_equal_inputs"
