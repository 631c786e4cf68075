"""Tests of the datasheet's generators (doc/plots.py, doc/records.py): the parts that read runs and judge them,
on inputs written here. They run no simulation and need no matplotlib."""

import importlib.util
import pathlib

import numpy as np
import pytest

DOC = pathlib.Path(__file__).resolve().parents[1] / "doc"


def load(name):
    spec = importlib.util.spec_from_file_location(name, DOC / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plots = load("plots")
records = load("records")


def test_first_high_finds_the_first_code_and_writes_32_for_none():
    flags = np.zeros((32, 3))
    flags[14:, 0] = records.VDD        # trips at 14 and stays high
    flags[0:, 1] = records.VDD         # high from code 0
    # third column: never high, so 32 (no trip inside 0..31)
    assert records.first_high(flags).tolist() == [14, 0, 32]


def test_first_high_reads_the_flag_at_half_vdd():
    flags = np.full((32, 1), 0.49 * records.VDD)
    flags[20, 0] = 0.51 * records.VDD
    assert records.first_high(flags).tolist() == [20]


def test_figures_reads_a_deck_log_and_a_command_log(tmp_path):
    (tmp_path / "run.log").write_text("pm_deg = 64.73\nugf_khz = 1.68e+02\n")
    assert plots.figures(tmp_path, ["pm_deg", "ugf_khz"]) == {"pm_deg": 64.73, "ugf_khz": 168.0}
    other = tmp_path / "cmd"
    other.mkdir()
    (other / "command.log").write_text("itest = 2.7e-10\nbalance_code = 15\n")
    assert plots.figures(other, ["balance_code"]) == {"balance_code": 15.0}


def test_figures_fails_on_a_missing_figure(tmp_path):
    (tmp_path / "run.log").write_text("pm_deg = 64.73\n")
    with pytest.raises(SystemExit):
        plots.figures(tmp_path, ["t_settle_us"])


def test_figures_fails_with_no_log(tmp_path):
    with pytest.raises(SystemExit):
        plots.figures(tmp_path, ["pm_deg"])


def test_dacbuf_errors_needs_all_32_codes(tmp_path):
    rows = [f"code={c} pw={-0.02 * c + 0.001:.6f} err_mv=1.0" for c in range(32)]
    (tmp_path / "run.log").write_text("\n".join(rows) + "\n")
    err = plots.dacbuf_errors(tmp_path)
    assert np.allclose(err, 1.0, atol=1e-3)
    (tmp_path / "run.log").write_text("\n".join(rows[:31]) + "\n")
    with pytest.raises(SystemExit):
        plots.dacbuf_errors(tmp_path)
