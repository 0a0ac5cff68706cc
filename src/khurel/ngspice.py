"""Batch ngspice runs."""

from __future__ import annotations

import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Any, Callable

import numpy as np
from spicelib import RawRead
from spicelib.sim.simulator import SpiceSimulatorError
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

# Start-up lines of every run
# One thread a run, because ngspice otherwise starts two OpenMP threads for the kit's BSIM4 devices whatever
# OMP_NUM_THREADS says, and runs share the cores. ngbehavior=hsa is the kit's own mode for reading W and nf.
SPICEINIT = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue")

# Log lines that void a run
FAULT = re.compile(r"error|could not|interrupted|aborted|singular|failed|too small|iteration limit|"
                   r"no such|unable to|undefined|not parsed|no simulations run", re.I)

LIBRARY = Path("libs.tech", "combined", "sky130.lib.spice")


class NgspiceError(RuntimeError):
    """A run that failed, named by its deck."""


class _Simulator(NGspiceSimulator):
    # Leave out spicelib's -D ngbehavior switch, so that the mode set in .spiceinit holds for every run
    _compatibility_mode = None


@dataclass(frozen=True)
class Job:
    """One deck in a run folder of its own."""

    folder: Path
    deck: str
    name: str = "run"


def model_lines(pdk_dir: Path, section: str) -> list[str]:
    """Return the .param and .include cards of one section of the kit's library, with whole paths."""
    path = Path(pdk_dir) / LIBRARY
    try:
        text = path.read_text()
    except OSError as error:
        raise NgspiceError(f"{path}: cannot read the kit's model library ({error.strerror})") from None
    found = re.search(rf"^\.lib {re.escape(section)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise NgspiceError(f"{path}: no section {section!r}")

    # Copy the cards, resolving includes against the library's folder
    lines = []
    for line in found[1].splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".include":
            target = path.parent / words[1].strip("\"'")
            if not target.is_file():
                raise NgspiceError(f"{path}: section {section!r} includes {target}, which is missing")
            lines.append(f".include {target}")
        elif words[0] == ".lib":
            raise NgspiceError(f"{path}: section {section!r} calls another section, which is not read here")
        elif words[0].startswith("."):
            lines.append(line.strip())
    return lines


def run(job: Job, keep_raw: bool = True, vectors: bool = True) -> dict[str, np.ndarray] | str:
    """Run one deck in its folder and return every saved vector by name; a failed run raises NgspiceError.

    A deck whose .control block does its own analyses writes no raw file; with vectors false, its log is
    returned instead.
    """
    folder = Path(job.folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Clear this run's own files only, so that a stale raw file is never read as this run's
    for suffix in (".sp", ".log", ".exe.log", ".raw"):
        (folder / f"{job.name}{suffix}").unlink(missing_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    deck = folder / f"{job.name}.sp"
    deck.write_text(job.deck)

    # Run without a time limit; the deck's own iteration counts bound it
    try:
        code = _Simulator.run(deck.name, cwd=folder, exe_log=True)
    except (SpiceSimulatorError, OSError) as error:
        raise NgspiceError(f"{deck}: ngspice could not be started ({error})") from None
    log = ""
    for path in (folder / f"{job.name}.log", folder / f"{job.name}.exe.log"):
        if path.is_file():
            log += path.read_text(errors="replace")
    faults = [line.strip() for line in log.splitlines() if FAULT.search(line)]
    raw = folder / f"{job.name}.raw"
    if not vectors:
        if code != 0 or faults:
            why = " / ".join(faults[:2]) if faults else f"exit code {code}"
            raise NgspiceError(f"{deck}: {why}")
        return log
    if code != 0 or faults or not raw.is_file():
        why = " / ".join(faults[:2]) if faults else f"exit code {code}" if code != 0 else "no raw file written"
        raise NgspiceError(f"{deck}: {why}")

    # Read every vector in one pass, because spicelib reading one trace at a time keeps a copy of the whole data
    # for each trace (about 20 MB a trace of a table sweep)
    try:
        data = RawRead(str(raw), traces_to_read="*", verbose=False)
        vectors = {name: np.asarray(data.get_wave(name)) for name in data.get_trace_names()}
    except Exception as error:
        raise NgspiceError(f"{raw}: unreadable raw file ({error})") from None
    if not keep_raw:
        raw.unlink()
    return vectors


def workers() -> int:
    """Count the cores this process may use."""
    return len(os.sched_getaffinity(0))


def run_all(jobs: list[Job], count: int | None = None, reduce: Callable[[Job, Any], Any] | None = None,
            keep_raw: bool = True, vectors: bool = True) -> list[Any]:
    """Run the jobs on count workers (the usable cores by default), returning results in the jobs' order.

    reduce turns each run's vectors into what is kept, inside the worker, so that large runs are not all held at
    once.
    """
    folders = [Path(job.folder).resolve() for job in jobs]
    if len(set(folders)) != len(folders):
        raise NgspiceError("two jobs share one run folder")

    def one(job):
        found = run(job, keep_raw, vectors)
        return reduce(job, found) if reduce else found

    with ThreadPoolExecutor(max_workers=count or workers()) as pool:
        return list(pool.map(one, jobs))
