"""Tests of the setup stamp."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STAGE_TARGETS = ["config", "schematic", "benches", "layout", "build", "designs", "signoff", "test", "check",
                 "col16", "col32", "all"]
MINIMAL_PYPROJECT = """[project]
name = "khurel"
dependencies = ["numpy"]

[project.optional-dependencies]
test = ["pytest"]
"""


def clean_environment(home):
    # Drop make's own variables, because a run under `make check` would pass its flags to these runs.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "PYTHON")}
    environment["HOME"] = str(home)
    return environment


@pytest.fixture
def project(tmp_path):
    tree = tmp_path / "tree"
    tree.mkdir()
    shutil.copy(ROOT / "Makefile", tree / "Makefile")
    shutil.copy(ROOT / "pyproject.toml", tree / "pyproject.toml")

    # Fake python logs pip calls and runs everything else for real
    log = tmp_path / "pip.log"
    fake = tmp_path / "python"
    fake.write_text(f"""#!/bin/sh
if [ "$1" = "-m" ] && [ "$2" = "pip" ]; then
    echo "$@" >> "{log}"
    exit 0
fi
exec "{sys.executable}" "$@"
""")
    fake.chmod(0o755)

    home = tmp_path / "home"
    home.mkdir()
    return tree, fake, log, home


def make_setup(project):
    tree, fake, log, home = project
    done = subprocess.run(["make", "setup", f"PYTHON={fake}"], cwd=tree, env=clean_environment(home),
                          capture_output=True, text=True)
    calls = log.read_text().splitlines() if log.exists() else []
    log.unlink(missing_ok=True)
    return done, calls


def set_mtime(path, seconds):
    os.utime(path, (seconds, seconds))


def test_setup_installs_once_and_again_after_a_change(project):
    tree, fake, log, home = project
    stamp = tree / "build" / "setup.stamp"

    # Install on the first run
    done, calls = make_setup(project)
    print("first run:", len(calls), "pip call(s)")
    assert done.returncode == 0, done.stderr
    assert len(calls) == 1
    assert stamp.is_file()
    assert (home / ".xschem").is_dir()

    # Check what pip was given
    words = calls[0].split()
    assert words[:3] == ["-m", "pip", "install"]
    requirements = tree / words[words.index("-r") + 1]
    assert set(requirements.read_text().split()) >= {"numpy", "scipy", "spicelib", "pytest"}

    # Skip pip when nothing changed
    done, calls = make_setup(project)
    print("second run:", len(calls), "pip call(s)")
    assert done.returncode == 0, done.stderr
    assert calls == []

    # Skip pip one second before the stamp
    set_mtime(tree / "pyproject.toml", stamp.stat().st_mtime - 1)
    done, calls = make_setup(project)
    print("pyproject.toml older than stamp:", len(calls), "pip call(s)")
    assert done.returncode == 0, done.stderr
    assert calls == []

    # Install again one second after the stamp
    text = (tree / "pyproject.toml").read_text()
    (tree / "pyproject.toml").write_text(text.replace('"spicelib"]', '"spicelib", "tomli-w"]'))
    set_mtime(tree / "pyproject.toml", stamp.stat().st_mtime + 1)
    done, calls = make_setup(project)
    print("pyproject.toml changed:", len(calls), "pip call(s)")
    assert done.returncode == 0, done.stderr
    assert len(calls) == 1
    assert "tomli-w" in requirements.read_text().split()


@pytest.mark.parametrize("text", ["[project\ndependencies = numpy\n",
                                  '[project]\ndependencies = ["numpy"]\n'],
                         ids=["garbled", "no_test_extra"])
def test_bad_pyproject_fails_without_stamp(project, text):
    tree, fake, log, home = project
    (tree / "pyproject.toml").write_text(text)
    done, calls = make_setup(project)
    print("bad pyproject.toml: exit", done.returncode)
    assert done.returncode != 0
    assert calls == []
    assert not (tree / "build" / "setup.stamp").exists()


def test_missing_pyproject_fails_without_stamp(project):
    tree, fake, log, home = project
    (tree / "pyproject.toml").unlink()
    done, calls = make_setup(project)
    print("missing pyproject.toml: exit", done.returncode)
    assert done.returncode != 0
    assert "pyproject.toml" in done.stderr
    assert calls == []
    assert not (tree / "build" / "setup.stamp").exists()


@pytest.fixture
def dry_tree(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / "pyproject.toml").write_text(MINIMAL_PYPROJECT)
    (tmp_path / "home").mkdir()
    return tmp_path


def dry_run(tree, *arguments):
    done = subprocess.run(["make", "-n", *arguments], cwd=tree, env=clean_environment(tree / "home"),
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


def first_line(lines, pattern):
    return next((index for index, line in enumerate(lines) if re.search(pattern, line)), None)


@pytest.mark.parametrize("target", [None, *STAGE_TARGETS])
def test_every_stage_installs_first(dry_tree, target):
    lines = dry_run(dry_tree, *([target] if target else []))
    install = first_line(lines, r"-m pip install")
    stage = first_line(lines, r"-m khurel|-m pytest|^signoff run")
    print(target or "default", "dry run: pip at line", install, "first stage at line", stage)
    assert install is not None
    assert stage is not None
    assert install < stage


def test_installed_tree_does_not_install_again(dry_tree):
    stamp = dry_tree / "build" / "setup.stamp"
    stamp.parent.mkdir()
    stamp.touch()
    set_mtime(dry_tree / "pyproject.toml", stamp.stat().st_mtime - 1)
    lines = dry_run(dry_tree, "NAME=col32")
    print("dry run with stamp:", len(lines), "lines")
    assert first_line(lines, r"-m pip install") is None
    assert first_line(lines, r"-m khurel check configs/col32.toml") is not None
