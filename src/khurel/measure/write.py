"""Write flip and recovery times."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np


class WriteDataError(Exception):
    """Waveforms that cannot give a write time, named in the message."""


@dataclass(frozen=True)
class Window:
    """One write: the bit written, the write enable's rise, the write wordline's rise and fall and the write
    enable's fall (ns)."""

    bit: int
    we_rise: float
    wwl_rise: float
    wwl_fall: float
    we_fall: float
    end: float


@dataclass(frozen=True)
class Write:
    """Figures of one write (ns): WE at half swing to the pulled write bitline at a tenth of the supply, WWL at
    half swing to the crossing of Q and QB, and WE at half swing to the pulled write bitline's return to within
    the residual of the supply."""

    bit: int
    fall_ns: float
    flip_ns: float
    recovery_ns: float


def _crossing(time, wave, level, start, stop, rising):
    """First time in [start, stop] at which wave passes level in the given sense, interpolated; None if never."""
    inside = (time >= start) & (time <= stop)
    index = np.nonzero(inside)[0]
    if index.size < 2:
        return None
    t, w = time[index], wave[index]
    above = w >= level if rising else w <= level
    if above[0]:
        return float(t[0])
    hits = np.nonzero(above)[0]
    if not hits.size:
        return None
    k = hits[0]
    return float(t[k - 1] + (level - w[k - 1]) * (t[k] - t[k - 1]) / (w[k] - w[k - 1]))


def check(time, waves: dict[str, np.ndarray]) -> None:
    """Refuse waveforms that are short, not finite, of unequal length or on a time axis that does not rise."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 10:
        raise WriteDataError(f"a time axis of {time.size} points, need at least 10")
    if not np.all(np.diff(time) > 0):
        raise WriteDataError("the time axis does not rise")
    for name, wave in waves.items():
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise WriteDataError(f"{name} has {wave.size} points against {time.size} of time")
        if not np.all(np.isfinite(wave)):
            raise WriteDataError(f"{name} holds a value that is not finite")


def writes(time, wwl, we, q, qb, wbl, wblb, windows: list[Window], vdd: float, residual_v: float) -> list[Write]:
    """Flip and recovery of every write window; a write whose cell never flips, or flips back before the
    window ends, or whose bitline never recovers, fails."""
    waves = {"wwl": wwl, "we": we, "q": q, "qb": qb, "wbl": wbl, "wblb": wblb}
    check(time, waves)
    if not windows:
        raise WriteDataError("no write window")
    time = np.asarray(time, dtype=float) * 1e9
    waves = {name: np.asarray(wave, dtype=float) for name, wave in waves.items()}
    half = vdd / 2
    found = []
    for number, window in enumerate(windows, start=1):
        if window.end > time[-1] + 1e-9:
            raise WriteDataError(f"write {number} ends at {window.end:g} ns, after the run's {time[-1]:g} ns")

        # Find the pulled bitline's fall after WE rises
        pulled = waves["wbl" if window.bit == 0 else "wblb"]
        enabled = _crossing(time, waves["we"], half, window.we_rise - 0.05, window.wwl_fall, True)
        if enabled is None:
            raise WriteDataError(f"write {number}: WE never rises through half swing")
        down = _crossing(time, pulled, 0.1 * vdd, enabled, window.we_fall, False)
        if down is None:
            raise WriteDataError(f"write {number}: the pulled bitline never falls to a tenth of the supply")

        # Find the wordline edge and the flip
        rise = _crossing(time, waves["wwl"], half, window.wwl_rise - 0.5, window.wwl_fall, True)
        if rise is None:
            raise WriteDataError(f"write {number}: WWL never reaches half swing")
        falling, holding = ("q", "qb") if window.bit == 0 else ("qb", "q")
        gap = waves[falling] - waves[holding]
        flip = _crossing(time, gap, 0.0, rise, window.end, False)
        if flip is None:
            raise WriteDataError(f"write {number} of a {window.bit}: Q and QB never cross")
        settled = np.nonzero(time <= window.end)[0][-1]
        if not gap[settled] < -half:
            raise WriteDataError(f"write {number} of a {window.bit}: the cell does not hold the written value "
                                 f"at {window.end:g} ns")

        # Find the write bitline's return after WE falls
        released = _crossing(time, waves["we"], half, window.wwl_fall, window.end, False)
        if released is None:
            raise WriteDataError(f"write {number}: WE never falls through half swing")
        back = _crossing(time, pulled, vdd - residual_v, released, window.end, True)
        if back is None:
            raise WriteDataError(f"write {number}: the pulled bitline is not back within {residual_v * 1e3:g} mV "
                                 f"of the supply by {window.end:g} ns")
        found.append(Write(window.bit, down - enabled, flip - rise, back - released))
    return found
