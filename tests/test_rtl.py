"""The search's RTL: its testbench under Verilator, lint, synthesis, and its d_cosim model in ngspice.

Each test builds what it runs in its own temporary folder (nothing is cached), except the d_cosim
model, which is the one `make` builds into build/ and the benches load.
"""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "search.sv", ROOT / "rtl" / "search_cosim.sv"]


def run(cmd, cwd, timeout=300):
    proc = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    assert proc.returncode == 0, f"{cmd[0]} failed:\n{proc.stdout[-3000:]}\n{proc.stderr[-3000:]}"
    return proc.stdout


def test_testbench(tmp_path):
    """tests/search_tb.sv: reset, steps, saturation, HOLD, the synchronisers, tester mode and vneg_ok with no clock."""
    run(["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "-Wall", "--top-module", "search_tb",
         "--Mdir", str(tmp_path), "-o", "search_tb", *map(str, RTL), str(ROOT / "tests" / "search_tb.sv")], tmp_path)
    out = run([str(tmp_path / "search_tb")], tmp_path, timeout=60)
    failed = [line for line in out.splitlines() if "FAILED" in line]
    assert not failed, "\n".join(failed)
    m = re.search(r"^(\d+) passed, (\d+) failed$", out, re.M)
    assert m and int(m.group(1)) >= 20 and int(m.group(2)) == 0, out


@pytest.mark.parametrize("wait", [1, 5, 16])
def test_lint(tmp_path, wait):
    run(["verilator", "--lint-only", "-Wall", f"-GWAIT={wait}", "--top-module", "search", str(RTL[0])], tmp_path)


def test_synthesis(tmp_path):
    """Yosys maps it to gates and flops: no latch; 4 x 2 synchroniser (vneg_ok, flag, HOLD, TMODE), 4 wait, 5 code, 1 eq and 1 boost."""
    out = run(["yosys", "-p", f"read_slang {RTL[0]} {RTL[1]} --top search_cosim; synth -top search_cosim; stat"],
              tmp_path)
    stats = out[out.rindex("Printing statistics"):]
    assert "LATCH" not in stats.upper()
    flops = sum(int(n) for n, _ in re.findall(r"^\s*(\d+)\s+\$_(S?DFF\w*)_\s*$", stats, re.M))
    assert flops == 19, stats


def test_cosim_in_ngspice(tmp_path):
    """The built model in ngspice: vector order, steps, tester mode and vneg_ok with CLK stopped."""
    run(["make", "-s", "build/search_cosim.so"], ROOT, timeout=600)
    deck = (ROOT / "tests" / "cases" / "search_cosim.sp").read_text().replace("$ROOT", str(ROOT))
    (tmp_path / "deck.sp").write_text(deck)
    out = run(["ngspice", "-b", "deck.sp"], tmp_path, timeout=120)
    got = {k: float(v) for k, v in re.findall(r"^(\w+)\s*=\s*(\S+)", out, re.M)}
    want = {
        "code_4m9": 9,            # 9 decisions up after reset, 2 release clocks and the first wait
        "code_11m": 0,            # down again and held at 0
        "code_tester_21": 21,     # TCODE through with the clock stopped
        "tflag_tester_1": 1.8,    # TFLAG = flag, no clock
        "code_tester_10": 10,
        "tflag_tester_0": 0,
        "code_loop_back": 0,      # out of tester mode: the loop's code, frozen meanwhile
        "tflag_loop": 0,          # TFLAG is 0 out of tester mode
        "code_tester_again": 10,
        "code_vneg_bad": 0,       # vneg_ok low forces code 0 over tester mode, no clock
    }
    for name, value in want.items():
        assert name in got, f"{name} missing:\n{out[-2000:]}"
        assert abs(got[name] - value) < 1e-3, f"{name} = {got[name]}, expected {value}"
