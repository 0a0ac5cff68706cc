"""zs_cell template tests."""

from pathlib import Path

import pytest

from khurel import config, layout, size

ROOT = Path(__file__).resolve().parents[1]

# Sizes of the sized cell, in um
SIZED = {"pd_w_um": 0.42, "pd_l_um": 0.15, "pu_w_um": 0.42, "pu_l_um": 0.15,
         "wa_w_um": 0.42, "wa_l_um": 0.15, "ra_w_um": 0.42, "ra_l_um": 0.18}

GRID = {"nmos_w_um": (0.42, 0.84), "nmos_l_um": (0.15, 0.25), "pmos_w_um": (0.42, 0.84), "pmos_l_um": (0.15, 0.25)}


@pytest.fixture(scope="module")
def col16():
    return config.load(ROOT / "configs/col16.toml")


def test_place_gives_the_box_of_the_sized_cell():
    [box] = layout.place("zs_cell", [SIZED])
    print(f"zs_cell placed {box[0]:.3f} x {box[1]:.3f} um")
    assert isinstance(box, tuple) and len(box) == 2
    assert all(isinstance(side, float) and side > 0 for side in box)


@pytest.mark.parametrize("pd_l, pu_l", [(0.15, 0.155), (0.155, 0.15), (0.25, 0.15), (0.15, 0.25)])
def test_place_refuses_unequal_latch_lengths(pd_l, pu_l):
    [answer] = layout.place("zs_cell", [dict(SIZED, pd_l_um=pd_l, pu_l_um=pu_l)])
    print(f"pd_l {pd_l} pu_l {pu_l}: {answer}")
    assert isinstance(answer, str)
    assert "share one gate length" in answer and f"{pd_l:.3f}" in answer and f"{pu_l:.3f}" in answer


@pytest.mark.parametrize("pd_w, wa_w", [(0.42, 0.55), (0.42, 0.425), (0.84, 1.0)])
def test_place_refuses_write_access_wider_than_the_pull_down(pd_w, wa_w):
    [answer] = layout.place("zs_cell", [dict(SIZED, pd_w_um=pd_w, wa_w_um=wa_w)])
    print(f"pd_w {pd_w} wa_w {wa_w}: {answer}")
    assert isinstance(answer, str)
    assert "wider than the pull-down" in answer and f"{wa_w:.3f}" in answer


@pytest.mark.parametrize("pd_w, wa_w", [(0.42, 0.42), (0.425, 0.42), (0.55, 0.42), (0.84, 0.84)])
def test_place_takes_write_access_up_to_the_pull_down(pd_w, wa_w):
    [answer] = layout.place("zs_cell", [dict(SIZED, pd_w_um=pd_w, wa_w_um=wa_w)])
    print(f"pd_w {pd_w} wa_w {wa_w}: {answer}")
    assert isinstance(answer, tuple)


def test_place_answers_each_set_in_order():
    sets = [SIZED, dict(SIZED, pu_l_um=0.25), dict(SIZED, pu_w_um=0.84), dict(SIZED, wa_w_um=0.84)]
    answers = layout.place("zs_cell", sets)
    print(answers)
    assert [type(answer) for answer in answers] == [tuple, str, tuple, str]
    assert answers[2][1] > answers[0][1] and answers[2][0] == answers[0][0]


def test_place_with_a_missing_size_is_refused():
    sizes = dict(SIZED)
    del sizes["ra_l_um"]
    [answer] = layout.place("zs_cell", [sizes])
    print(answer)
    assert isinstance(answer, str) and "ra_l_um missing" in answer


def test_place_with_a_garbled_size_is_refused():
    [answer] = layout.place("zs_cell", [dict(SIZED, ra_w_um="wide")])
    print(answer)
    assert isinstance(answer, str) and answer


def test_place_of_an_unknown_cell_fails():
    with pytest.raises(RuntimeError, match="nocell.tcl is missing"):
        layout.place("nocell", [SIZED])


def test_areas_agree_with_full_placement_on_a_grid():
    sets = size.candidates(GRID)
    composed = size.areas(sets, GRID)
    placed = layout.place("zs_cell", sets)
    print(f"{len(sets)} sets, {len(set(placed))} distinct boxes")
    assert len(sets) == 96
    assert all(isinstance(box, tuple) for box in placed)
    for sizes, mine, full in zip(sets, composed, placed):
        assert mine == full, sizes


def test_areas_fail_when_the_template_refuses_a_probe():
    sets = size.candidates(GRID)

    # Refuse every probe after the first
    def refusing(cell, probes):
        return [layout.place(cell, probes[:1])[0]] + ["zs_cell: refused"] * (len(probes) - 1)

    with pytest.raises(size.SizingError, match="refused a placement probe"):
        size.areas(sets, GRID, place=refusing)


DRAWN = {
    "sized": SIZED,
    "wide-n-row": dict(SIZED, pd_w_um=0.84, wa_w_um=0.84),
    "stepped-n-row": dict(SIZED, pd_w_um=0.84, wa_w_um=0.42, ra_w_um=0.84, ra_l_um=0.5),
    "long": dict(SIZED, pd_l_um=0.5, pu_l_um=0.5, wa_l_um=0.5, ra_l_um=0.5),
    "wide-pull-up": dict(SIZED, pu_w_um=2.0),
    "pull-up-of-three-cuts": dict(SIZED, pu_w_um=1.0),
    "read-access-of-four-cuts": dict(SIZED, pd_w_um=2.0, pd_l_um=0.35, pu_w_um=0.55, pu_l_um=0.35, wa_w_um=0.55,
                                     wa_l_um=0.5, ra_w_um=2.0, ra_l_um=0.15),
}


@pytest.mark.parametrize("name", DRAWN)
def test_template_is_drawn_clean(col16, tmp_path, name):
    sizes = DRAWN[name]
    width, height, errors = layout.draw("zs_cell", dict(sizes), tmp_path, "configs/col16.toml", col16.pdk_dir)
    [placed] = layout.place("zs_cell", [sizes])
    print(f"{name}: drawn {width:.3f} x {height:.3f} um, placed {placed[0]:.3f} x {placed[1]:.3f} um, "
          f"{errors} Magic DRC errors")
    assert errors == 0
    assert (width, height) == pytest.approx(placed, abs=1e-6)
