# ============================================================================
# test_stress_post.py -- block bench stress figures from a raw file
# ============================================================================

import importlib.util
import os
import shutil

import pytest

from measure.netlist import NetlistError
from measure.raw import RawError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location(
    "stress_post", os.path.join(ROOT, "benches", "blocks", "stress_post.py"))
stress_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stress_post)

CELL = """.subckt probe a b
xm a b b b sg13_lv_nmos w=1u l=0.13u
xh b a 0 0 sg13_hv_nmos w=1u l=0.45u
.ends probe
"""


@pytest.fixture
def run_folder(tmp_path, raw_cases):
    shutil.copy(raw_cases / "rc_step.raw", tmp_path / "case.raw")
    (tmp_path / "run.sp").write_text("case\nxdut in out probe\n.end\n")
    (tmp_path / "cells.spice").write_text(CELL)
    return tmp_path


def value(line):
    return float(line.split("=")[1].split("$")[0])


# ---------------------------------------------------------------- known answers
def test_step_across_the_channel(run_folder):
    line, = stress_post.figures(str(run_folder), "case", 0.0, ["lv"])
    assert line.startswith("vmax_lv_v = ")
    assert value(line) == pytest.approx(1.0, abs=0.01)
    assert "xdut.xm" in line


def test_start_leaves_out_the_step(run_folder):
    line, = stress_post.figures(str(run_folder), "case", 2e-6, ["lv"])
    assert value(line) == pytest.approx(0.1353, abs=0.003)


def test_each_kind_gets_its_own_figure(run_folder):
    lines = stress_post.figures(str(run_folder), "case", 2e-6, ["hv", "lv"])
    assert [line.split()[0] for line in lines] == ["vmax_hv_v", "vmax_lv_v"]
    assert value(lines[0]) == pytest.approx(1.0, abs=0.001)
    assert "xdut.xh" in lines[0]


# ---------------------------------------------------------------- inputs that must fail
def test_absent_kind_fails(run_folder):
    (run_folder / "cells.spice").write_text(CELL.replace("sg13_lv_nmos", "sg13_hv_pmos"))
    with pytest.raises(ValueError):
        stress_post.figures(str(run_folder), "case", 0.0, ["lv"])


def test_garbled_raw_fails(run_folder):
    (run_folder / "case.raw").write_text("not a raw file\n")
    with pytest.raises(RawError):
        stress_post.figures(str(run_folder), "case", 0.0, ["lv"])


def test_missing_cells_fail(run_folder):
    os.remove(run_folder / "cells.spice")
    with pytest.raises(NetlistError):
        stress_post.figures(str(run_folder), "case", 0.0, ["lv"])


def test_missing_folder_or_arguments_fail(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ValueError):
        stress_post.main(["stress_post.py", "case", "0", "lv"])
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    with pytest.raises(ValueError):
        stress_post.main(["stress_post.py", "case"])
