"""Tests of the break-even table's generator (doc/breakeven.py): its arithmetic on a synthetic run written here,
with a known answer, and its refusals (a missing figure, corner or power figure). No simulation runs."""

import importlib.util
import math
import pathlib

import pytest

DOC = pathlib.Path(__file__).resolve().parents[1] / "doc"
spec = importlib.util.spec_from_file_location("breakeven", DOC / "breakeven.py")
breakeven = importlib.util.module_from_spec(spec)
spec.loader.exec_module(breakeven)

# Synthetic figures: 2 V, VNEG -1 V; per um 6 pA at code 0, 1 pA at code 31, 2 pA into the well at code 31.
# Saved 2 V x 5 pA = 10 pW/um, to VNEG 1 V x 2 pA = 2 pW/um: at 10 uW, W_be = 1e6 um = 1 m, net 1.25 m.
VDD, VNEG, I0, I31, IWELL, P_UW = 2.0, -1.0, 6e-12, 1e-12, 2e-12, 10.0


def write_run(root, skip=None, drop=None, bad=None):
    """A run folder as signoff sim leaves it, every corner at 25 and 125 C; skip a (corner, temp) folder, drop
    a figure's line, or write a figure as 'nan'."""
    for corner in breakeven.CORNERS:
        for temp in breakeven.TEMPS:
            if (corner, temp) == skip:
                continue
            folder = root / "spec" / "domain_leak" / f"{corner}_temp_{float(temp)}"
            folder.mkdir(parents=True)
            lines = [f"temp_c = {temp:.10e}", f"vdd_v = {VDD:.10e}", f"vneg_v = {VNEG:.10e}"]
            for flavour in breakeven.FLAVOURS:
                for width in breakeven.WIDTHS:
                    key = f"{flavour}{width}"
                    lines += [f"ilk_{key}_c0 = {I0:.10e}", f"ilk_{key}_c31 = {I31:.10e}",
                              f"iwell_{key}_c31 = {IWELL:.10e}", f"isub_{key}_c0 = {I0:.10e}"]
            lines = [ln for ln in lines if drop is None or not ln.startswith(drop + " ")]
            lines = [f"{bad} = nan" if bad and ln.startswith(bad + " ") else ln for ln in lines]
            (folder / "run.log").write_text("Circuit: synthetic\n" + "\n".join(lines) + "\nNote: done\n")
    return root


POWER = [f"tt={P_UW}@synthetic run", "ss_cold=tt", f"ff_hot={2 * P_UW}@another synthetic run"]


def test_breakeven_arithmetic_has_the_known_answer():
    saved, well, w_be, w_net = breakeven.breakeven_m(P_UW, VDD, VNEG, I0, I31, IWELL)
    assert saved == pytest.approx(10e-12)
    assert well == pytest.approx(2e-12)
    assert w_be == pytest.approx(1.0)
    assert w_net == pytest.approx(1.25)


def test_no_break_even_where_the_bias_costs_more_than_it_saves():
    # saved 2 V x 0.5 pA = 1 pW/um, to VNEG 2 pW/um: no width pays, and none where nothing is saved at all
    assert breakeven.breakeven_m(P_UW, VDD, VNEG, 1.5e-12, 1e-12, IWELL)[3] == math.inf
    assert breakeven.breakeven_m(P_UW, VDD, VNEG, 1e-12, 1e-12, 0.0)[2] == math.inf
    assert breakeven.sig(math.inf) == "none"


def test_rows_from_a_run_folder(tmp_path):
    run = breakeven.read_run(write_run(tmp_path))
    power = breakeven.parse_power(POWER)
    rows = breakeven.rows(run, power, {}, "65")
    assert len(rows) == len(breakeven.FLAVOURS) * len(breakeven.CORNERS) * len(breakeven.TEMPS)
    for r in rows:
        scale = 2 if r["corner"] == "ff_hot" else 1          # ff_hot's power is twice the others'
        assert r["w_be"] == pytest.approx(1.0 * scale)
        assert r["w_net"] == pytest.approx(1.25 * scale)
        assert r["new"] is None


def test_the_new_designs_column(tmp_path):
    run = breakeven.read_run(write_run(tmp_path))
    power = breakeven.parse_power(POWER)
    new = breakeven.parse_power([f"tt={P_UW / 10}@new run"], required=False)
    rows = breakeven.rows(run, power, new, "7")
    tt = [r for r in rows if r["corner"] == "tt"]
    assert all(r["new"][3] == pytest.approx(0.125) for r in tt)
    assert all(r["new"] is None for r in rows if r["corner"] != "tt")
    text = breakeven.table(rows, True)
    assert "to come" in text and "0.1 / 0.125" in text


def test_a_missing_figure_fails(tmp_path):
    write_run(tmp_path, drop="iwell_s65_c31")
    with pytest.raises(SystemExit, match="iwell_s65_c31"):
        breakeven.read_run(tmp_path)


def test_a_figure_that_is_not_a_number_fails(tmp_path):
    write_run(tmp_path, bad="ilk_l7_c0")
    with pytest.raises(SystemExit):
        breakeven.read_run(tmp_path)


def test_a_missing_corner_fails(tmp_path):
    write_run(tmp_path, skip=("ss_cold", 125))
    with pytest.raises(SystemExit, match="no log"):
        breakeven.read_run(tmp_path)


def test_power_figures_are_checked():
    with pytest.raises(SystemExit, match="no power figure"):
        breakeven.parse_power([f"tt={P_UW}@run"])
    with pytest.raises(SystemExit, match="name the run"):
        breakeven.parse_power([f"tt={P_UW}", "ss_cold=tt", "ff_hot=tt"])
    with pytest.raises(SystemExit):
        breakeven.parse_power(["tt=ss_cold", "ss_cold=tt", "ff_hot=tt"])
    power = breakeven.parse_power(POWER)
    assert power["ss_cold"][0] == P_UW and "tt's figure" in power["ss_cold"][1]


def test_the_section_goes_between_its_markers_only(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"# head\n\n{breakeven.BEGIN}\nold\n{breakeven.END}\n\n## next\n")
    breakeven.write(sheet, f"{breakeven.BEGIN}\nnew\n{breakeven.END}")
    assert sheet.read_text() == f"# head\n\n{breakeven.BEGIN}\nnew\n{breakeven.END}\n\n## next\n"
    sheet.write_text("# no markers\n")
    with pytest.raises(SystemExit, match="markers"):
        breakeven.write(sheet, "x")


def test_main_prints_the_section(tmp_path, capsys):
    write_run(tmp_path)
    args = [str(tmp_path), "--run-note", "synthetic"]
    for p in POWER:
        args += ["--power", p]
    assert breakeven.main(args) == 0
    out = capsys.readouterr().out
    assert out.startswith(breakeven.BEGIN) and out.rstrip().endswith(breakeven.END)
    assert "1.25 m of off standard-Vt NMOS" in out


def test_the_headline_leads_with_the_new_design(tmp_path, capsys):
    # the new design at a tenth of the power: net 0.125 m at tt, against the design as it was at 1.25 m
    write_run(tmp_path)
    args = [str(tmp_path), "--run-note", "synthetic"]
    for p in POWER:
        args += ["--power", p]
    args += ["--power-new", f"tt={P_UW / 10}@new run"]
    assert breakeven.main(args) == 0
    out = " ".join(capsys.readouterr().out.split())     # the section is wrapped at the datasheet's width
    assert "At 1.00 uW (the design as it is)" in out and "more than 0.125 m of off standard-Vt NMOS" in out
    assert "At 10.0 uW (the design as it was) the same took 1.25 m" in out


def test_cell_counts_read_as_words():
    assert breakeven.count(115e3) == "about 120 thousand"
    assert breakeven.count(1.9e6) == "about 1.9 million"
    assert breakeven.count(999e3) == "about 1 million"
    assert breakeven.count(math.inf) == "no number of"
