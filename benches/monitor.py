"""What the monitor's command benches share: the bench environment, the test current, code schedules as PWL
sources, and one ngspice run with its checks."""

import os
import pathlib
import re
import subprocess

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent

# VNEG through 100 ohm, VREFN through 1 kohm, IBIAS 1 uA with 10 Mohm across, the p-well's 200 pF, ATEST's 1 Mohm
ENVIRONMENT = """VDD VDD 0 {vdd}
VNEGS vnegs 0 {vneg}
RVNEG vnegs VNEG 100
VREFNS vrefns 0 -0.62
RVREFN vrefns VREFN 1k
IIBIAS VDD IBIAS 1u
RIBIAS VDD IBIAS 10meg
CPW PW 0 200p
RATEST ATEST 0 1meg"""

# The bench's test current, sunk from SNSB (never part of the IP): a sink with 0.1 V of compliance and 1 Tohm
# across; itest = 0 leaves it out.
TEST_SOURCE = "BTEST SNSB 0 I = {itest:.6g}*(1 - exp(-max(v(SNSB), 0)/0.1)) + 1e-12*{on}*v(SNSB)"


def test_source(itest):
    return TEST_SOURCE.format(itest=itest, on=1 if itest > 0 else 0)


def itest_from_env():
    """The test current a row sets (--at itest=...), 0 when none is set."""
    value = os.environ.get("SIGNOFF_ITEST", "0").strip().lower()
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    try:
        if value and value[-1] in scale:
            return float(value[:-1]) * scale[value[-1]]
        return float(value)
    except ValueError:
        raise SystemExit(f"itest = {value!r} is not a number in amperes")


def pwl(points, edge=10e-9):
    """PWL text for a staircase: points are (time, level) pairs, each level held until the next time."""
    out = [(0.0, points[0][1])]
    for t, level in points[1:]:
        if level != out[-1][1]:
            out.append((t, out[-1][1]))
            out.append((t + edge, level))
    return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in out) + ")"


def code_bits(schedule, vdd, prefix="C"):
    """Five PWL voltage sources for code bits C0..C4 from (time, code) pairs."""
    return "\n".join(f"V{prefix}{b} {prefix}{b} 0 " + pwl([(t, vdd * ((c >> b) & 1)) for t, c in schedule])
                     for b in range(5))


def with_root(path):
    """An included file, with $ROOT replaced as signoff does in the files that a deck includes."""
    return re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), path.read_text())


def header_and_cells():
    return f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"


def run(folder, name, deck):
    """Run one deck in batch mode; exit non-zero on any ngspice failure. Returns the log's text."""
    folder = pathlib.Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|Fatal)\b|error:|aborted|Timestep too small|failed!", line, re.I)
           # ngspice runs on without the search's model (its outputs stay low): a deck that loads it fails
           or re.search(r"d_cosim failed|Cannot open shared library", line)]
    if done.returncode or bad:
        raise SystemExit(f"{name}: ngspice failed (exit {done.returncode}): {bad[:3]}; see {folder}/{name}.log")
    return text


def table(path, columns):
    """wrdata output (time and value pairs for each vector) as time plus one column a vector."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SystemExit(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SystemExit(f"{path.name}: expected {2 * columns} columns, found {data.shape}")
    return data[:, 0], data[:, 1::2]


TCLK = 1 / 32768          # CLK period
WAIT = 16                 # clocks a decision (rtl/search_cosim.sv)


def decision_codes(t, codes, t_end, t_start=0.0):
    """The code after each decision of the loop between t_start and t_end, in order.

    Decisions fall on every WAIT-th clock edge; their phase is that of any change of the code (the code
    changes nowhere else). A code that never changed gives one decision: it stayed where it is.
    """
    k = np.arange(int(t_start / TCLK), int(t_end / TCLK))   # clock periods of the loop phase
    mid = (k + 0.5) * TCLK                                  # read half a period after each rising edge
    held = np.rint(np.interp(mid, t, codes)).astype(int)
    changed = np.nonzero(held[1:] != held[:-1])[0] + 1
    if not len(changed):
        return [int(held[-1])]
    phase = changed[-1] % WAIT
    if np.any(changed % WAIT != phase):
        raise SystemExit(f"the code changed off the decision grid at periods {(changed + k[0]).tolist()}")
    edges = np.arange(phase, len(held), WAIT)
    return [int(held[e]) for e in edges]
