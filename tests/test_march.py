"""Pattern bench sequence tests."""

import pytest

from khurel import march
from khurel.cells import zs_column

TIMING = {"t_pre_ns": 1.0, "t_gap_ns": 0.1, "t_se_ns": 0.12, "t_rwl_ns": 1.12, "t_sense_ns": 1.0,
          "t_wset_ns": 0.3, "t_write_ns": 0.2, "t_wrec_ns": 1.0, "t_edge_ns": 0.02}

# March C- on rows 0 to 3, typed from its definition: up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; r0
MARCH_C_MINUS_4 = (
    [("write", row, 0) for row in (0, 1, 2, 3)]
    + [op for row in (0, 1, 2, 3) for op in (("read", row, 0), ("write", row, 1))]
    + [op for row in (0, 1, 2, 3) for op in (("read", row, 1), ("write", row, 0))]
    + [op for row in (3, 2, 1, 0) for op in (("read", row, 0), ("write", row, 1))]
    + [op for row in (3, 2, 1, 0) for op in (("read", row, 1), ("write", row, 0))]
    + [("read", row, 0) for row in (0, 1, 2, 3)]
)

# The half-select pass on rows 0 to 3: 0 1 0 1 written, each WWL pulsed with D at the other bit, all read back
HALF_SELECT_4 = ([("write", 0, 0), ("write", 1, 1), ("write", 2, 0), ("write", 3, 1)]
                 + [("half", 0, 1), ("half", 1, 0), ("half", 2, 1), ("half", 3, 0)]
                 + [("read", 0, 0), ("read", 1, 1), ("read", 2, 0), ("read", 3, 1)])


class Column:
    """The few configuration fields that the bench reads."""

    def __init__(self, rows, march_end_rows):
        self.name = f"col{rows}"
        self.rows = rows
        self.march_end_rows = march_end_rows


def test_sequence_of_four_rows_is_march_c_minus_then_the_half_select_pass():
    steps = march.sequence([0, 1, 2, 3])
    found = [(step.operation, step.row, step.bit) for step in steps]
    print(f"{len(found)} steps: {found}")
    assert found == MARCH_C_MINUS_4 + HALF_SELECT_4
    assert [step.phase for step in steps] == ["march"] * 40 + ["half_select"] * 12


def test_sequence_runs_over_the_rows_given_in_order():
    steps = march.sequence([0, 1, 30, 31])
    assert [step.row for step in steps[:4]] == [0, 1, 30, 31]
    assert [step.row for step in steps if step.phase == "march"][20:22] == [31, 31]


@pytest.mark.parametrize("rows, end_rows, tested", [
    (16, 8, list(range(16))), (16, 16, list(range(16))), (32, 4, [0, 1, 2, 3, 28, 29, 30, 31]),
    (8, 1, [0, 7]),
])
def test_tested_rows(rows, end_rows, tested):
    assert march.tested_rows(rows, end_rows) == tested


def test_no_tested_row_fails():
    with pytest.raises(ValueError):
        march.tested_rows(16, 0)


def level_at(signal, time):
    """The signal's logical level at time (ns)."""
    return [level for start, level in signal.levels if start <= time][-1]


def test_schedule_holds_we_high_over_each_write_and_low_over_each_half_select_pulse():
    signals, rows, steps, reads, stop = zs_column.march_schedule(Column(16, 2), TIMING)
    assert rows == [0, 1, 14, 15]
    pulses = []
    for row in rows:
        levels = signals[f"wwl_{row}"].levels
        pulses += [(rise, fall, row) for (rise, up), (fall, _) in zip(levels, levels[1:]) if up == "1" and rise > 0]
    pulses.sort()
    writes = [step for step in steps if step.operation != "read"]
    print(f"{len(pulses)} WWL pulses, {len(writes)} writes and half-select pulses")
    assert [row for _, _, row in pulses] == [step.row for step in writes]
    for (rise, fall, _), step in zip(pulses, writes):
        enable = "1" if step.operation == "write" else "0"
        assert level_at(signals["we"], rise) == level_at(signals["we"], fall) == enable
        assert level_at(signals["d"], rise) == str(step.bit)
        assert fall - rise == pytest.approx(TIMING["t_write_ns"])


def test_schedule_reads_each_row_through_its_own_wordline_and_samples_with_se_high():
    signals, rows, steps, reads, stop = zs_column.march_schedule(Column(16, 2), TIMING)
    assert [index for index, _, _ in reads] == [index for index, step in enumerate(steps) if step.operation == "read"]
    for _, step, sample in reads:
        assert level_at(signals["se"], sample - 0.001) == "1" and level_at(signals["se"], sample) == "0"
        assert level_at(signals[f"rwl_{step.row}"], sample - TIMING["t_sense_ns"]) == "1"
        assert all(level_at(signals[f"rwl_{row}"], sample - TIMING["t_sense_ns"]) == "0"
                   for row in rows if row != step.row)
    assert reads[-1][2] < stop


def test_schedule_starts_every_row_at_the_background_opposite_to_the_first_write():
    signals, rows, steps, _, _ = zs_column.march_schedule(Column(16, 2), TIMING)
    assert signals["d"].levels[0][1] == zs_column.MARCH_BACKGROUND != str(steps[0].bit)
    assert all(signals[f"wwl_{row}"].levels[:2] == [(0.0, "1"), (zs_column.BACKGROUND_NS, "0")] for row in rows)


def test_bench_echoes_every_read_and_drives_untested_rows_from_the_shared_inputs():
    column = {"sizes": {key: 0.42 for key in zs_column.SIZE_KEYS}, "timing": dict(TIMING)}
    deck = zs_column.march_deck(Column(32, 4), "configs/col32.toml", column)
    lines = [line.split() for line in deck.splitlines() if line.startswith('echo "march_read')]
    count = next(line for line in deck.splitlines() if line.startswith('echo "march_sequence'))
    print(f"{len(lines)} read lines, {count}")
    assert len(lines) == 8 * 5 + 8 and count == 'echo "march_sequence 48"'
    assert [line[3] for line in lines] == [str(index) for index, step in
                                           enumerate(march.sequence(march.tested_rows(32, 4)))
                                           if step.operation == "read"]
    assert "xrwl_10 rwl_rest_in rwl_10 " in deck and "xwwl_10 wwl_rest_in wwl_10 " in deck
    assert "xrwl_31 rwl_31_in rwl_31 " in deck and "xwwl_0 wwl_0_in wwl_0 " in deck
