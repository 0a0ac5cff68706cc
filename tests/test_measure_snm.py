"""Static noise margin tests."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from khurel.measure import snm

CASES = Path(__file__).parent / "cases" / "snm"
SRC = Path(__file__).parents[1] / "src"
VDD_V = 1.8


def inverter(a_v, b_v, low_v=0.0):
    """Ideal inverter that gives VDD up to a_v and low_v from b_v, linear between."""
    return lambda vin: np.interp(vin, [0.0, a_v, b_v, VDD_V], [VDD_V, VDD_V, low_v, low_v])


def butterfly(f_q_to_qb, g_qb_to_q, points=181):
    """Return (q_forced, qb_resp, qb_forced, q_resp) with both sweeps forced from 0 to VDD."""
    forced = np.linspace(0.0, VDD_V, points)
    return forced, f_q_to_qb(forced), forced, g_qb_to_q(forced)


def write_sweep(path, forced_v, response_v, names="v-sweep v(q) v(qb)"):
    rows = [f"{i / (len(forced_v) - 1):.8e} {f:.8e} {r:.8e}" for i, (f, r) in enumerate(zip(forced_v, response_v))]
    path.write_text(names + "\n" + "\n".join(rows) + "\n")


# Derive each margin by hand. The gap between the curves along a line of constant u is piecewise linear in u,
# so the largest square has a corner at a kink of one curve. Grow a square from each kink along (1, 1) until it
# meets the other curve. Points are (Q, QB) in V, and state 1 is the lower-right lobe, where curve B (Q = g(QB))
# lies beyond curve A (QB = f(Q)). Each entry gives the read, state 1 and state 0 margins in mV.
HAND = {
    # In state 1, from the kink (1.2, 0) of A the square meets the flat Q = 1.8 of B at (1.8, 0.6), which is the
    # kink of B, for a side of 0.6. State 0 is the mirror image across Q = QB.
    "symmetric": ((inverter(0.6, 1.2), inverter(0.6, 1.2)), (600.0, 600.0, 600.0)),
    # The same construction runs from (1.1, 0) to (1.8, 0.7), for a side of 0.7.
    "symmetric_narrow": ((inverter(0.7, 1.1), inverter(0.7, 1.1)), (700.0, 700.0, 700.0)),
    # State 1 takes the larger of 0.6, from the kink (1.2, 0) of A to the flat of B at (1.8, 0.6), and 0.65, from
    # the kink (1.8, 0.8) of B back along (-1, -1) to the slope QB = 3 (1.2 - Q) of A at (1.15, 0.15). State 0
    # takes the larger of 0.4, from the kink (0, 1.4) of B to the flat QB = 1.8 of A at (0.4, 1.8), and 0.45, from
    # the kink (0.6, 1.8) of A back to the slope Q = 3 (1.4 - QB) of B at (0.15, 1.35).
    "shifted": ((inverter(0.6, 1.2), inverter(0.8, 1.4)), (450.0, 650.0, 450.0)),
    # Swap the inverters to swap the lobes
    "shifted_swapped": ((inverter(0.8, 1.4), inverter(0.6, 1.2)), (450.0, 450.0, 650.0)),
    # The curves meet only at (0, 1.8) and curve B is nowhere beyond curve A, so state 1 is 0. State 0 takes the
    # largest of 0.6, from the kink (0, 1.2) of B to the flat of A at (0.6, 1.8), 0.2, from the kink (1.4, 1.0) of
    # A back to the slope of B at (1.2, 0.8), and 0.3, from the end (1.8, 1.0) of A back to B at (1.5, 0.7).
    "one_lobe": ((inverter(0.6, 1.4, 1.0), inverter(0.6, 1.2)), (0.0, 0.0, 600.0)),
    # Swap the inverters to swap the lobes
    "one_lobe_swapped": ((inverter(0.6, 1.2), inverter(0.6, 1.4, 1.0)), (0.0, 600.0, 0.0)),
    # Curve A ends at (1.8, 1.2), where u = 0.6/sqrt(2). Beyond it only B is measured and must not be compared,
    # because A held at its end would give a side of (3.0 - 1.8)/2 = 0.6 there. No state 1 lobe exists. State 0
    # takes the largest of 0.45, from the kink (0.6, 1.8) of A back to the slope Q = 3 (1.4 - QB) of B at
    # (0.15, 1.35), 0.4 from the kink (0, 1.4) of B, 0.15 from the kink (1.2, 1.2) of A, and 0.3 from the end
    # (1.8, 1.2) of A back to (1.5, 0.9).
    "disturbed": ((inverter(0.6, 1.2, 1.2), inverter(0.8, 1.4)), (0.0, 0.0, 450.0)),
}


@pytest.mark.parametrize("name", HAND)
def test_read_snm_mv_matches_hand_calculation(name):
    (f, g), expected_mv = HAND[name]
    assert snm.read_snm_mv(*butterfly(f, g)) == pytest.approx(expected_mv, abs=1.0)


def test_sweep_direction_and_point_count_do_not_change_the_margin():
    f, g = inverter(0.6, 1.2), inverter(0.8, 1.4)

    # Sweep Q down, coarser than QB
    q_forced = np.linspace(VDD_V, 0.0, 37)
    qb_forced = np.linspace(0.0, VDD_V, 361)
    result = snm.read_snm_mv(q_forced, f(q_forced), qb_forced, g(qb_forced))
    assert result == pytest.approx((450.0, 650.0, 450.0), abs=1.0)


@pytest.mark.parametrize("case, expected_mv", [
    ("symmetric", (600.0, 600.0, 600.0)),
    ("shifted", (450.0, 650.0, 450.0)),
    ("one_lobe", (0.0, 0.0, 600.0)),
])
def test_case_files_match_hand_calculation(case, expected_mv):
    q_forced, qb_resp = snm.load_sweep(CASES / case / snm.FILE_Q)
    qb_forced, q_resp = snm.load_sweep(CASES / case / snm.FILE_QB)
    assert snm.read_snm_mv(q_forced, qb_resp, qb_forced, q_resp) == pytest.approx(expected_mv, abs=1.0)


def run_dir_with(tmp_path, case):
    for name in (snm.FILE_Q, snm.FILE_QB):
        shutil.copy(CASES / case / name, tmp_path / name)
    return tmp_path


def test_main_reads_signoff_dir_and_prints_three_lines(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_dir_with(tmp_path, "shifted")))
    assert snm.main([]) == 0
    out, err = capsys.readouterr()
    assert out == "read_snm_mv = 450.00\nsnm_state1_mv = 650.00\nsnm_state0_mv = 450.00\n"
    assert err == ""


def test_main_with_files_swapped_swaps_the_lobes(capsys):
    assert snm.main([str(CASES / "shifted" / snm.FILE_QB), str(CASES / "shifted" / snm.FILE_Q)]) == 0
    assert capsys.readouterr().out == "read_snm_mv = 450.00\nsnm_state1_mv = 450.00\nsnm_state0_mv = 650.00\n"


def test_main_one_lobe_prints_zero(capsys):
    assert snm.main([str(CASES / "one_lobe" / snm.FILE_Q), str(CASES / "one_lobe" / snm.FILE_QB)]) == 0
    assert capsys.readouterr().out == "read_snm_mv = 0.00\nsnm_state1_mv = 0.00\nsnm_state0_mv = 600.00\n"


def test_module_runs_as_the_signoff_post_step(tmp_path):
    env = dict(os.environ, PYTHONPATH=str(SRC), SIGNOFF_DIR=str(run_dir_with(tmp_path, "symmetric")))
    run = subprocess.run([sys.executable, "-m", "khurel.measure.snm"], env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout == "read_snm_mv = 600.00\nsnm_state1_mv = 600.00\nsnm_state0_mv = 600.00\n"


def good_text():
    return (CASES / "shifted" / snm.FILE_Q).read_text()


def edit_row(text, row, fields):
    lines = text.splitlines()
    lines[row] = " ".join(fields)
    return "\n".join(lines) + "\n"


def swap_forced(text):
    lines = text.splitlines()
    a, b = lines[5].split(), lines[6].split()
    a[1], b[1] = b[1], a[1]
    lines[5], lines[6] = " ".join(a), " ".join(b)
    return "\n".join(lines) + "\n"


BAD_Q_FILES = {
    "empty": ("", "empty file"),
    "blank lines only": ("\n  \n", "empty file"),
    "header only": ("v-sweep v(q) v(qb)\n", "no data rows"),
    "no header": ("\n".join(good_text().splitlines()[1:]) + "\n", "header"),
    "garbled number": (edit_row(good_text(), 5, ["0.2", "4.0e-0x", "1.8"]), "not a number"),
    "two fields": (edit_row(good_text(), 5, ["0.2", "0.4"]), "2 fields"),
    "four fields": (edit_row(good_text(), 5, ["0.2", "0.4", "1.8", "0.4"]), "4 fields"),
    "nan": (edit_row(good_text(), 5, ["0.2", "0.4", "nan"]), "not finite"),
    "too few points": ("\n".join(good_text().splitlines()[:10]) + "\n", "9 points"),
    "forced not monotonic": (swap_forced(good_text()), "not monotonic"),
}


def assert_fails_naming(capsys, code, name, words):
    out, err = capsys.readouterr()
    assert code != 0
    assert out == ""
    assert err.count("\n") == 1 and name in err and words in err, err


@pytest.mark.parametrize("fault", BAD_Q_FILES)
def test_bad_file_fails_with_message(tmp_path, capsys, fault):
    text, words = BAD_Q_FILES[fault]
    run_dir = run_dir_with(tmp_path, "shifted")
    (run_dir / snm.FILE_Q).write_text(text)
    code = snm.main([str(run_dir / snm.FILE_Q), str(run_dir / snm.FILE_QB)])
    assert_fails_naming(capsys, code, snm.FILE_Q, words)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    run_dir = run_dir_with(tmp_path, "shifted")
    (run_dir / snm.FILE_QB).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(run_dir))
    assert_fails_naming(capsys, snm.main([]), snm.FILE_QB, "no such file")


def test_unequal_sweep_spans_fail(tmp_path, capsys):
    f, g = inverter(0.6, 1.2), inverter(0.6, 1.2)

    # Cut the QB sweep 10 percent short
    q_forced, qb_forced = np.linspace(0.0, 1.8, 19), np.linspace(0.0, 1.62, 19)
    write_sweep(tmp_path / snm.FILE_Q, q_forced, f(q_forced))
    write_sweep(tmp_path / snm.FILE_QB, qb_forced, g(qb_forced), names="v-sweep v(qb) v(q)")
    code = snm.main([str(tmp_path / snm.FILE_Q), str(tmp_path / snm.FILE_QB)])
    assert_fails_naming(capsys, code, snm.FILE_QB, "apart")


def test_spans_within_one_percent_pass(tmp_path, capsys):
    f, g = inverter(0.6, 1.2), inverter(0.6, 1.2)
    q_forced, qb_forced = np.linspace(0.0, 1.8, 181), np.linspace(0.0, 1.79, 180)
    write_sweep(tmp_path / snm.FILE_Q, q_forced, f(q_forced))
    write_sweep(tmp_path / snm.FILE_QB, qb_forced, g(qb_forced), names="v-sweep v(qb) v(q)")
    assert snm.main([str(tmp_path / snm.FILE_Q), str(tmp_path / snm.FILE_QB)]) == 0
    assert capsys.readouterr().out.startswith("read_snm_mv = ")


def test_signoff_dir_unset_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert_fails_naming(capsys, snm.main([]), "SIGNOFF_DIR", "not set")


def test_one_argument_is_a_usage_error(capsys):
    assert_fails_naming(capsys, snm.main([snm.FILE_Q]), "usage", "usage")
