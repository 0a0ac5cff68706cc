"""Sense latch trip swing tests."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from khurel.measure import trip

CASES = Path(__file__).parent / "cases" / "trip"
SRC = Path(__file__).parents[1] / "src"

# Fields of a step line, by name
STEP = {name: position for position, name in enumerate(("tag", "k", "try", "vinp", "vinn", "vout", "voutb"))}

# Width of the example's last bracket, 10 halvings of 450 mV
EXAMPLE_WIDTH_V = 0.45 / 2 ** 10


def case_text(case):
    return (CASES / case / trip.FILE_LOG).read_text()


def step_lines(text):
    """Return {K: (line position, fields)} for the trip_step lines of text."""
    found = {}
    for position, line in enumerate(text.splitlines()):
        fields = line.split()
        if fields and fields[0] == "trip_step":
            found[int(fields[1])] = (position, fields)
    return found


def edit_step(text, index, **values):
    """Replace named fields of step K."""
    lines = text.splitlines()
    position, fields = step_lines(text)[index]
    for name, value in values.items():
        fields[STEP[name]] = str(value)
    lines[position] = " ".join(fields)
    return "\n".join(lines) + "\n"


def drop_line(text, position):
    lines = text.splitlines()
    del lines[position]
    return "\n".join(lines) + "\n"


def flip_steps(text, decision):
    """Swap VOUT and VOUTB on every step that did not resolve to decision."""
    for index, (_, fields) in step_lines(text).items():
        if (float(fields[STEP["vout"]]) > float(fields[STEP["voutb"]])) != decision:
            text = edit_step(text, index, vout=fields[STEP["voutb"]], voutb=fields[STEP["vout"]])
    return text


def hand_swing_mv(text):
    """Least (VINP - VINN) * 1000 over the steps with VOUT > VOUTB."""
    return min((float(fields[STEP["vinp"]]) - float(fields[STEP["vinn"]])) * 1000
               for _, fields in step_lines(text).values() if float(fields[STEP["vout"]]) > float(fields[STEP["voutb"]]))


def measure(capsys, tmp_path, text, check):
    """Run main on text as a run log, and report the check and its result."""
    path = tmp_path / trip.FILE_LOG
    path.write_text(text)
    code = trip.main([str(path)])
    out, err = capsys.readouterr()
    print(f"{check}: exit {code}, {(out or err).strip()}")
    return code, out, err


def assert_fails_naming(code, out, err, words):
    assert code == 1
    assert out == ""
    assert err.startswith("khurel.measure.trip: ") and err.count("\n") == 1, err
    assert trip.FILE_LOG in err and words in err, err


# Normal runs

@pytest.mark.parametrize("case", ["example", "negative"])
def test_case_gives_hand_figure(capsys, tmp_path, case):
    text = case_text(case)
    expected_mv = hand_swing_mv(text)
    code, out, err = measure(capsys, tmp_path, text, f"{case} gives {expected_mv:.2f} mV by hand")
    assert code == 0, err
    assert out == f"swing_needed_mv = {expected_mv:.2f}\ntrip_steps = {len(step_lines(text))}\n"


def test_example_hand_figure_is_step_10():
    # Take steps 8 and 10 at TRY = 0.241113 V, the least that resolved 1
    print("example: least resolved-1 step is 1.66036 - 1.45282 V")
    assert hand_swing_mv(case_text("example")) == pytest.approx(207.54, abs=1e-9)


def test_negative_swing_is_printed_negative(capsys, tmp_path):
    code, out, _ = measure(capsys, tmp_path, case_text("negative"), "negative swing needed")
    assert code == 0
    assert out.startswith("swing_needed_mv = -15.53\n")


@pytest.mark.parametrize("first_mv, second_mv", [(150.0, 150.5), (150.5, 150.0)])
def test_least_of_two_resolved_steps(capsys, tmp_path, first_mv, second_mv):
    text = case_text("example")

    # Give steps 2 and 7, both resolved 1, differences below every other step
    for index, swing_mv in ((2, first_mv), (7, second_mv)):
        vinp_v = float(step_lines(text)[index][1][STEP["vinp"]])
        text = edit_step(text, index, vinn=f"{vinp_v - swing_mv / 1000:.6f}")
    code, out, _ = measure(capsys, tmp_path, text, f"steps 2 and 7 at {first_mv} and {second_mv} mV")
    assert code == 0
    assert out.startswith("swing_needed_mv = 150.00\n")


def test_main_reads_signoff_dir(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "example"))
    code = trip.main([])
    out, err = capsys.readouterr()
    print(f"$SIGNOFF_DIR/run.log: exit {code}, {out.strip()}")
    assert code == 0, err
    assert out == "swing_needed_mv = 207.54\ntrip_steps = 11\n"


def test_module_runs_as_the_signoff_post_step():
    env = dict(os.environ, PYTHONPATH=str(SRC), SIGNOFF_DIR=str(CASES / "negative"))
    run = subprocess.run([sys.executable, "-m", "khurel.measure.trip"], env=env, capture_output=True, text=True)
    print(f"python3 -m khurel.measure.trip: exit {run.returncode}, {run.stdout.strip()}")
    assert run.returncode == 0, run.stderr
    assert run.stdout == "swing_needed_mv = -15.53\ntrip_steps = 13\n"


# Limits

# A resolved-1 step (10) and a resolved-0 step (9) set just either side of the resolved fraction of a 1.6 V
# high output
EDGE_LOW_V = 1.6 * (1 - trip.RESOLVED_FRACTION)


@pytest.mark.parametrize("index, values, passes", [
    (10, {"vout": 1.6, "voutb": f"{EDGE_LOW_V - 0.001:.6g}"}, True),
    (10, {"vout": 1.6, "voutb": f"{EDGE_LOW_V + 0.001:.6g}"}, False),
    (9, {"vout": f"{EDGE_LOW_V - 0.001:.6g}", "voutb": 1.6}, True),
    (9, {"vout": f"{EDGE_LOW_V + 0.001:.6g}", "voutb": 1.6}, False),
])
def test_resolved_edge(capsys, tmp_path, index, values, passes):
    text = edit_step(case_text("example"), index, **values)
    code, out, err = measure(capsys, tmp_path, text, f"step {index} at {values}")
    if passes:
        assert code == 0, err
        assert out.startswith("swing_needed_mv = 207.54\n")
    else:
        assert_fails_naming(code, out, err, f"step {index} unresolved")


@pytest.mark.parametrize("ratio, passes", [(None, True), (1.009, True), (1.011, False)])
def test_narrowing_edge(capsys, tmp_path, ratio, passes):
    text = case_text("example")

    # Move the greatest resolved-0 TRY (step 9) down from the least resolved-1 TRY (0.241113 V)
    if ratio is not None:
        text = edit_step(text, 9, **{"try": f"{0.241113 - ratio * EXAMPLE_WIDTH_V:.9g}"})
    code, out, err = measure(capsys, tmp_path, text, f"bracket at {ratio or 1} of the width")
    if passes:
        assert code == 0, err
    else:
        assert_fails_naming(code, out, err, "did not narrow")


# Faults

def faults():
    text = case_text("example")
    steps = step_lines(text)
    search_position = text.splitlines().index("trip_search 10 -0.15 0.3")
    lines = text.splitlines()
    step3 = lines[steps[3][0]]
    return {
        "empty file": ("", "empty file"),
        "blank lines only": ("\n \n", "empty file"),
        "no trip_search line": (drop_line(text, search_position), "no trip_search line"),
        "two trip_search lines": (text + "trip_search 10 -0.15 0.3\n", "second trip_search"),
        "trip_step first": ("\n".join([lines[steps[0][0]]] + lines) + "\n", "before the trip_search"),
        "bounds reversed": (text.replace("trip_search 10 -0.15 0.3", "trip_search 10 0.3 -0.15"), "not below"),
        "search nan": (text.replace("trip_search 10 -0.15 0.3", "trip_search 10 nan 0.3"), "'nan' is not finite"),
        "search count not whole": (text.replace("trip_search 10 ", "trip_search 10.5 "), "not a whole number"),
        "nan": (edit_step(text, 4, vinn="nan"), "'nan' is not finite"),
        "inf": (edit_step(text, 4, vout="-inf"), "'-inf' is not finite"),
        "overflow": (edit_step(text, 4, vout="1e999"), "'1e999' is not finite"),
        "1.2.3": (edit_step(text, 4, vinp="1.2.3"), "'1.2.3' is not a number"),
        "word": (edit_step(text, 4, voutb="voutb"), "'voutb' is not a number"),
        "six fields": (text.replace(step3, step3.rsplit(" ", 1)[0]), "6 fields"),
        "eight fields": (text.replace(step3, step3 + " 1.8"), "8 fields"),
        "missing step": (drop_line(text, steps[5][0]), "step 6 where step 5"),
        "missing last step": (drop_line(text, steps[10][0]), "holds 11 steps but the log has 10"),
        "no steps": ("\n".join(line for line in lines if not line.startswith("trip_step")) + "\n", "has 0"),
        "repeated step": (text.replace(step3, step3 + "\n" + step3), "step 3 where step 4"),
        "extra step": (text + "trip_step 11 0.241113 1.66036 1.45282 1.56599 0.0164536\n", "extra step 11"),
        "unresolved step": (edit_step(text, 6, vout=0.9, voutb=0.85), "step 6 unresolved"),
        "outputs at ground": (edit_step(text, 6, vout=0, voutb=0), "both at or below ground"),
        "all steps 1": (flip_steps(text, True), "below LOW = -0.15 V"),
        "all steps 0": (flip_steps(text, False), "above HIGH = 0.3 V"),
        "contradicting decisions": (edit_step(text, 0, vout=1.61993, voutb="1.0852E-05"), "not monotonic"),
        "rerun resolves 0": (edit_step(text, 10, vout="0.0164536", voutb=1.56599), "does not repeat"),
    }


FAULTS = faults()


@pytest.mark.parametrize("fault", FAULTS)
def test_fault_fails_with_message(capsys, tmp_path, fault):
    text, words = FAULTS[fault]
    assert_fails_naming(*measure(capsys, tmp_path, text, fault), words)


def test_missing_file_fails(capsys, tmp_path):
    code = trip.main([str(tmp_path / trip.FILE_LOG)])
    out, err = capsys.readouterr()
    print(f"missing file: exit {code}, {err.strip()}")
    assert_fails_naming(code, out, err, "no such file")


def test_unreadable_file_fails(capsys, tmp_path):
    (tmp_path / trip.FILE_LOG).mkdir()
    code = trip.main([str(tmp_path / trip.FILE_LOG)])
    out, err = capsys.readouterr()
    print(f"run.log a folder: exit {code}, {err.strip()}")
    assert_fails_naming(code, out, err, "cannot read")


# Usage

def test_signoff_dir_unset_is_a_usage_error(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = trip.main([])
    out, err = capsys.readouterr()
    print(f"no file and no SIGNOFF_DIR: exit {code}")
    assert code == 2 and out == "" and "SIGNOFF_DIR is not set" in err


def test_two_arguments_are_a_usage_error(capsys):
    code = trip.main([trip.FILE_LOG, trip.FILE_LOG])
    out, err = capsys.readouterr()
    print(f"two files: exit {code}")
    assert code == 2 and out == "" and "usage" in err
