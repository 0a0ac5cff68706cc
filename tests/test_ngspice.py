"""ngspice runner tests."""

import os
from pathlib import Path

import pytest

from khurel import ngspice
from khurel.ngspice import Job, NgspiceError

PDK = Path(os.environ.get("PDK_ROOT", "")) / "sky130A"


def deck(body, section="tt"):
    return "\n".join(["* runner test", *ngspice.model_lines(PDK, section), ".temp 27", body, ".end"]) + "\n"


def test_model_lines_name_whole_paths_that_exist():
    lines = ngspice.model_lines(PDK, "tt_mm")
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    print(f"{len(includes)} includes in section tt_mm")
    assert includes and all(Path(path).is_absolute() and Path(path).is_file() for path in includes)
    assert ".param MC_MM_SWITCH=1" in lines


def test_unknown_section_fails():
    with pytest.raises(NgspiceError, match="no section 'nokit'"):
        ngspice.model_lines(PDK, "nokit")


def test_missing_library_fails(tmp_path):
    with pytest.raises(NgspiceError, match="cannot read the kit's model library"):
        ngspice.model_lines(tmp_path / "nokit", "tt")


def test_run_returns_saved_vectors_and_uses_one_thread(tmp_path):
    body = "vd d 0 1.8\nxn d d 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.op\n.control\necho threads $num_threads\n.endc"
    vectors = ngspice.run(Job(tmp_path / "one", deck(body)))
    log = (tmp_path / "one" / "run.log").read_text()
    print([line for line in log.splitlines() if "threads" in line])
    assert "threads 1" in log
    assert vectors["i(vd)"][0].real < -1e-5


def test_model_outside_its_bins_fails_naming_the_deck(tmp_path):
    # No bin of the kit's nfet_01v8 holds W = 0.36 um
    body = "vd d 0 1.8\nxn d d 0 0 sky130_fd_pr__nfet_01v8 w=0.36 l=0.15\n.op"
    with pytest.raises(NgspiceError, match=r"narrow.run\.sp: .*valid modelname"):
        ngspice.run(Job(tmp_path / "narrow", deck(body)))


def test_deck_without_an_analysis_fails(tmp_path):
    with pytest.raises(NgspiceError, match="empty.run.sp"):
        ngspice.run(Job(tmp_path / "empty", "* nothing to run\nr1 a 0 1k\n.end\n"))


def test_unknown_card_fails(tmp_path):
    with pytest.raises(NgspiceError, match="bad.run.sp"):
        ngspice.run(Job(tmp_path / "bad", "* bad card\nr1 a 0 1k\nv1 a 0 1\nq9 a b\n.op\n.end\n"))


def test_run_all_keeps_the_jobs_order(tmp_path):
    jobs = [Job(tmp_path / f"r{value}", f"* divider {value}\nv1 a 0 {value}\nr1 a b 1k\nr2 b 0 1k\n.op\n.end\n")
            for value in (3, 1, 2)]
    results = ngspice.run_all(jobs, 2, reduce=lambda job, vectors: float(vectors["v(b)"][0].real))
    assert results == pytest.approx([1.5, 0.5, 1.0])


def test_run_all_refuses_a_shared_folder(tmp_path):
    jobs = [Job(tmp_path / "same", "* a\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n")] * 2
    with pytest.raises(NgspiceError, match="share one run folder"):
        ngspice.run_all(jobs, 2)


def test_raw_file_can_be_dropped(tmp_path):
    ngspice.run(Job(tmp_path / "drop", "* a\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n"), keep_raw=False)
    assert not (tmp_path / "drop" / "run.raw").exists()
    assert (tmp_path / "drop" / "run.log").exists()


def test_missing_simulator_fails_naming_the_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice._Simulator, "spice_exe", [str(tmp_path / "absent-ngspice")])
    with pytest.raises(NgspiceError, match="lost.run.sp: ngspice could not be started"):
        ngspice.run(Job(tmp_path / "lost", "* a\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n"))


def test_stale_raw_file_is_not_read(tmp_path):
    folder = tmp_path / "stale"
    ngspice.run(Job(folder, "* a\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n"))
    (folder / "keep.txt").write_text("other file\n")
    with pytest.raises(NgspiceError, match="stale.run.sp"):
        ngspice.run(Job(folder, "* nothing to run\nr1 a 0 1k\n.end\n"))
    assert (folder / "keep.txt").exists()
