"""leak_search: the closed loop from reset until settled, then the 32-code leakage sweep on the same run.

Rows leak_at_settled (leak_search.excess_pct, max 15 %, 25 and 125 C) and leak_halved_125
(leak_search.ratio_zero_bias, max 0.5 at 125 C, stretch); doc/design.md, "Benches and rows".
"""

import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
from leakmin import LeakSweepError, settle_excess  # noqa: E402
from monitor import TCLK, WAIT, decision_codes  # noqa: E402

# How the figures are made:
# One transient of cuewell (ip/cuewell.sp, the search through d_cosim) in the bench environment:
#   loop    RST_N low to 100 us, then the loop runs LOOP_WAITS waits (31 steps from code 0 to code 31, 4
#           decisions to judge, one wait of start-up). CODE0..4 are read after every decision; the loop has
#           settled when the codes after the last 4 decisions are within one code of each other, and
#           those codes (1 or 2) are the settled codes. A loop that has not settled fails the bench.
#   sweep   then TMODE = 1, TCODE = 0..31, one code each SLOT, and SNSA and SNSB switched to sources at
#           VDD: P1's output then has no voltage across it, so the source holding SNSA carries the
#           singles' drain current alone. I_leak(code) = its mean over the last quarter of the slot.
# The finder (benches/leakmin.py) turns the settled codes and the sweep into excess_pct and
# ratio_zero_bias. Printed: settled_code (the lower one if the loop toggles) and settled_toggle (0 or 1),
# excess_pct, ratio_zero_bias, min_code, ileak_c00 .. ileak_c31 (A), and the simulation speed
# sim_ms_per_cpu_min (ms of circuit time per CPU-minute of ngspice, for the README, DR5).
#
# Run by signoff with $SIGNOFF_HEADER (models, options, .temp, .param vdd and vneg) and $SIGNOFF_NETLIST
# (the leaf cells), in $SIGNOFF_DIR. Exits non-zero when the simulation fails or the loop did not settle.

T_RESET = 100e-6          # RST_N low until then
LOOP_WAITS = 36           # 31 steps + 4 decisions to judge + 1 of start-up
T_LOOP = T_RESET + LOOP_WAITS * WAIT * TCLK   # tester mode from here: 17.68 ms
SLOT = 60e-6              # one code of the sweep: PW settles in 20 us, then 40 us for its tail
T_STOP = T_LOOP + 32 * SLOT
TSTEP = 1e-6              # output grid of the code bits (decisions are read mid-period)

DECK = """leak_search: closed loop from reset, then the 32-code leakage sweep (benches/leak_search.py)
.include {header}
.include {netlist}
{core}
{top}
.param tclk={tclk}
.param tloop={tloop} slot={slot}
VDD VDD 0 {{vdd}}
VNEGS vnegs 0 {{vneg}}
RVNEG vnegs VNEG 100
VREFNS vrefns 0 -0.62
RVREFN vrefns VREFN 1k
IIBIAS VDD IBIAS 1u
RIBIAS VDD IBIAS 10meg
* CLK: a smooth 32.768 kHz square wave, tanh of a sine (10 to 90 % in about 0.5 us), as a crystal
* oscillator gives it: pulse corners made the solver restart from 1 ns steps at each edge (doc/failures.md)
BCLKS clks 0 V = {{vdd}}/2*(1 + tanh(20*sin(6.283185307179586*time/{{tclk}})))
RCLK clks CLK 1k
* logic inputs through 1 kohm or tied by 1 kohm alone: a source right on a logic input stopped runs of the
* drawn core with "timestep too small" at its branch at the loop's first decision
VRST rsts 0 pwl(0 0 {treset} 0 {treset_on} {{vdd}})
RRST rsts RST_N 1k
RHOLD HOLD 0 1k
* tester mode for the sweep; TCODE bit i toggles every 2^i slots from tloop: slot k holds code k
VTMODE tms 0 pwl(0 0 {{tloop}} 0 {{tloop+10n}} {{vdd}})
RTMODE tms TMODE 1k
{tcode}
xdut VDD 0 VNEG VREFN IBIAS CLK RST_N HOLD TMODE TCODE0 TCODE1 TCODE2 TCODE3 TCODE4
+ PW ATEST TFLAG CODE0 CODE1 CODE2 CODE3 CODE4 SNSA SNSB cuewell
CPW PW 0 200p
RATEST ATEST 0 1meg
XDESDN VNEG ATEST sky130_fd_pr__diode_pw2nd_05v5_esd area=400 perim=200
XDESDP ATEST VDD sky130_fd_pr__diode_pd2nw_05v5_esd area=400 perim=200
* the probes: SNSA and SNSB switched to sources at VDD for the sweep, 1 us after tester mode starts, over
* 1 us (a 10 ns step with TMODE stopped the 25 C runs with 'timestep too small'); open, 1e15 ohm (1.8 fA)
VHA ha 0 {{vdd}}
VHB hb 0 {{vdd}}
VSW sw 0 pwl(0 0 {{tloop+1u}} 0 {{tloop+2u}} 1)
ASA sw %gd(ha SNSA) probe
ASB sw %gd(hb SNSB) probe
* XSPICE's aswitch moves its resistance smoothly (log scale) with the control: the sw model's jump stopped
* the 125 C runs with 'timestep too small'
.model probe aswitch(cntl_off=0 cntl_on=1 r_off=1e15 r_on=100 log=TRUE)
.control
save i(VHA) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4)
* largest step 10 us: CLK reaches no transistor, only the search's input bridge; a largest step of
* 2 us cost 1.2 times the CPU for the same decisions (inrange, tt, 125 C, level 1, 2026-12-23)
tran {tstep} {tstop} 0 10u
{meas}
linearize v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4)
wrdata codes.txt v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4)
.endc
.end
"""


def tcode_sources():
    return "\n".join(f"VTC{i} tc{i}s 0 pulse(0 {{vdd}} {{tloop+{2**i}*slot}} 10n 10n {{{2**i}*slot-10n}} "
                     f"{{{2**(i + 1)}*slot}})\nRTC{i} tc{i}s TCODE{i} 1k" for i in range(5))


def leak_measures():
    """I(VHA) at each code, averaged over the last quarter of the slot."""
    lines = []
    for code in range(32):
        end = T_LOOP + (code + 1) * SLOT
        lines.append(f"meas tran ivha_c{code:02d} avg i(VHA) from={end - SLOT / 4:.9g} to={end:.9g}")
    return "\n".join(lines)


def with_root(path):
    """An included file, with $ROOT replaced as signoff does in the files that a deck includes."""
    return re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), path.read_text())


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    deck = DECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        core=with_root(ROOT / "ip" / "cuewell_core.sp"), top=with_root(ROOT / "ip" / "cuewell.sp"),
        tclk=f"{TCLK:.12g}", tloop=f"{T_LOOP:.9g}", slot=f"{SLOT:.9g}", treset=f"{T_RESET:.9g}",
        treset_on=f"{T_RESET + 10e-9:.9g}", tcode=tcode_sources(), tstep=f"{TSTEP:.9g}",
        tstop=f"{T_STOP:.9g}", meas=leak_measures())
    (folder / "leak_search.sp").write_text(deck)
    (folder / "codes.txt").unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "leak_search.log", "w") as log:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "leak_search.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_min = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    text = (folder / "leak_search.log").read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|Fatal)\b|error:|aborted|Timestep too small|failed!", line, re.I)
           or re.search(r"d_cosim failed|Cannot open shared library", line)]
    if done.returncode or bad or not (folder / "codes.txt").exists():
        sys.exit(f"leak_search: ngspice failed (exit {done.returncode}): {bad[:3]}; see {folder}/leak_search.log")

    # the source's branch current runs into its + terminal: the current it gives SNSA is -i(VHA)
    leak = {int(m[1]): -float(m[2]) for m in re.finditer(r"^ivha_c(\d\d)\s*=\s*(\S+)", text, re.M)}
    data = np.loadtxt(folder / "codes.txt")
    t, bits = data[:, 0], data[:, 1::2] / float(os.environ["SIGNOFF_VDD"])
    codes = bits @ (2 ** np.arange(5))
    seen = decision_codes(t, codes, T_LOOP)
    last = seen[-4:]
    if max(last) - min(last) > 1:
        sys.exit(f"leak_search: the loop did not settle in {LOOP_WAITS} waits: codes after the last decisions {seen[-8:]}")
    settled = sorted(set(last))
    try:
        r = settle_excess(settled, leak)
    except LeakSweepError as error:
        sys.exit(f"leak_search: {error}")

    print(f"settled_code = {settled[0]}")
    print(f"settled_toggle = {settled[-1] - settled[0]}")
    print(f"excess_pct = {r.excess_pct:.6g}")
    print(f"ratio_zero_bias = {r.ratio_zero_bias:.6g}")
    print(f"min_code = {r.min_code}")
    for code in range(32):
        print(f"ileak_c{code:02d} = {leak[code]:.6e}")
    print(f"sim_ms_per_cpu_min = {T_STOP * 1e3 / cpu_min:.4g}")


if __name__ == "__main__":
    main()
