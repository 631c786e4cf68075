"""model: the Verilog-A model's trip code against the transistors', at this corner and temperature.

  1. fit        model/fit.py: the blocks simulated alone at this corner (sense array and mirror at 25 and
                125 C, comparator, DAC and buffer at this temperature) and the model's parameters fitted
  2. calibrate  .dc of the whole core (ip/cuewell_core.sp) at codes t - 1 and t of each target t, A held at
                V(B), no test current: inet0(c) = I(P1) - I(N1); the test currents that put the balance in the lower,
                middle and upper third, itest = |inet0(t-1) inet0(t)|^0.5 / 2 for t = 5, 15, 26 (the first
                estimate of benches/inrange.py), then corrected once from the same .dc at codes t - 1 and t
                with that current: itest - (inet(t-1) + inet(t)) / 4
  3. trip       .dc of the whole core, A free, tester mode off: over the 32 codes with no test current, and
                with each of the three over codes t - 3 to t + 3 around its target t (all 32 again if the flag
                does not rise from low inside that window): trip code = first code with FLAG high, else 32
                (as benches/trip.sp). Points that are false operating points (A below ground, or B more than
                50 mV off its held value) do not decide: the trip is then a range of codes, and the
                differences below take its worse end
  4. model      the compiled model (build/cuewell.osdi, the fitted parameters) in a .dc over the 32 codes,
                the same four test currents (each as the test source sinks it at the core's V(B) at its
                trip, 1 pA a volt of its 1 Tohm included); its trip codes the same way, and its PW at each code
Printed: trip_diff_codes = abs(model - transistors) with no test current (on these cards both are 32, no
balance in 0..31); in_range_diff_codes = the largest abs(model - transistors) of the three test currents;
pw_err_max_mv = the model's worst abs(PW + 20 mV x code) over the 32 codes; the trip codes themselves, the
fit's figures and, as comment lines, every fitted parameter and where each figure comes from. Exits non-zero
when a simulation fails or the model is not built (make model).
"""

import math
import os
import pathlib
import re
import sys
import time

import numpy as np

from monitor import ENVIRONMENT, ROOT, header_and_cells, with_root

sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

TARGET = (5, 15, 26)          # lower, middle and upper third, as benches/inrange.py
OSDI = ROOT / "build" / "cuewell.osdi"

CODE_BITS = "\n".join(
    f"BC{k} C{k} 0 V={{vdd}}*(floor((v(code)+0.5)/{2 ** k}) - 2*floor((v(code)+0.5)/{2 ** (k + 1)}))" for k in range(5))

CORE_DECK = """model: {what} of the core (benches/model.py)
{cells}
{core}
{env}
* the test current: sunk from SNSB as benches/monitor.py's TEST_SOURCE, its size from v(itn), its 1 Tohm by v(ion)
VITN itn 0 0
VION ion 0 0
BTEST SNSB 0 I = v(itn)*(1 - exp(-max(v(SNSB), 0)/0.1)) + 1e-12*v(ion)*v(SNSB)
VTMODE TMODE 0 0
VEQ EQ 0 0
VBOOST BOOST 0 0
VCODE code 0 0
{bits}
xcore VDD 0 VNEG VREFN IBIAS PW ATEST SNSA SNSB C0 C1 C2 C3 C4 FLAG TMODE OK EQ BOOST cuewell_core
* A held at V(B) for the calibration (1 ohm), open otherwise (1e15 ohm)
EHOLD hold 0 SNSB 0 1
RHOLD hold SNSA {rhold}
* Each point: gmin stepping at once, in steps of 100 (as benches/trip.sp); where gmin and source stepping
* fail, ngspice's transient operating point, run for 1 s in 1 ms steps: its default of 10 us leaves A (about
* 0.85 pF on picoamperes at ss, 25 C, some 15 ms to settle) where it started, a false point (doc/failures.md, 53)
.control
option noopiter gminfactor=100
optran 0 1 1 1m 1 0
save v(FLAG) v(SNSB) v(SNSA) i(EHOLD)
{sweeps}
.endc
.end
"""

MODEL_DECK = """model: the compiled model over the 32 codes (benches/model.py)
.param vdd={vdd}
VDD VDD 0 {vdd}
VTDIE tdie 0 {temp}
VCODE code 0 0
{bits}
{instances}
{models}
.control
pre_osdi {osdi}
save {saves}
dc VCODE 0 31 1
wrdata model_dc.txt {saves}
.endc
.end
"""


def calibrate(folder, vdd):
    """inet0 = I(P1) - I(N1) of the core, A held at V(B), no test current, at codes t - 1 and t of each
    target (a dict code: current)."""
    lines = []
    for j, t in enumerate(TARGET):
        lines += [f"dc VCODE {t - 1} {t} 1", f"wrdata calibration{j}.txt i(EHOLD)"]
    deck = CORE_DECK.format(what="calibration", cells=header_and_cells(), core=with_root(ROOT / "ip" / "cuewell_core.sp"),
                            env=ENVIRONMENT, bits=CODE_BITS.replace("{vdd}", f"{vdd}"), rhold=1, sweeps="\n".join(lines))
    fit.run(folder, "calibration", deck)
    inet = {}
    for j, t in enumerate(TARGET):
        _, cur = fit.table(folder / f"calibration{j}.txt", 1)
        if len(cur) != 2:
            raise SystemExit(f"model: calibration {j} has {len(cur)} points, not 2")
        inet[t - 1], inet[t] = float(cur[0, 0]), float(cur[1, 0])
    return inet


def test_currents(inet0):
    """itest for each target third, as benches/inrange.py's first estimate (inet0: code -> current)."""
    out = []
    for t in TARGET:
        if inet0[t - 1] >= 0 or inet0[t] >= 0:
            raise SystemExit(f"model: the core balances by itself near code {t}: {inet0[t - 1]:.3e}, {inet0[t]:.3e}")
        out.append(float(np.sqrt(inet0[t - 1] * inet0[t])) / 2)
    return out


def corrected_currents(folder, vdd, first):
    """The test currents once corrected: the test current lowers B, and with it the singles' drains, so the
    first estimate puts the balance several codes low at 125 C. The core is solved again, A held at V(B),
    at codes t - 1 and t with its own first estimate; P1 then sources 2 dI more for dI more test current, so
    itest = first - (inet(t - 1) + inet(t)) / 4 (one correction, as benches/inrange.py makes up to two).
    Also V(B) there, the reference that transistor_trips checks its points against."""
    lines = []
    for j, (t, it) in enumerate(zip(TARGET, first)):
        lines += [f"alter VITN dc = {it:.6g}", "alter VION dc = 1", f"dc VCODE {t - 1} {t} 1",
                  f"wrdata correction{j}.txt i(EHOLD) v(SNSB)"]
    deck = CORE_DECK.format(what="test currents' correction", cells=header_and_cells(),
                            core=with_root(ROOT / "ip" / "cuewell_core.sp"), env=ENVIRONMENT,
                            bits=CODE_BITS.replace("{vdd}", f"{vdd}"), rhold=1, sweeps="\n".join(lines))
    fit.run(folder, "correction", deck)
    out, vb = [], []
    for j, it in enumerate(first):
        _, cols = fit.table(folder / f"correction{j}.txt", 2)
        if len(cols) != 2:
            raise SystemExit(f"model: correction {j} has {len(cols)} points, not 2")
        corrected = it - float(cols[0, 0] + cols[1, 0]) / 4
        if corrected <= 0:
            raise SystemExit(f"model: the corrected test current for code {TARGET[j]} is {corrected:.3e}")
        out.append(corrected)
        vb.append(float(np.mean(cols[:, 1])))
    return out, vb


FALSE_B = 0.05        # V(B) this far from the held sweep's, or A below ground: a false operating point


def trip_range(flags, sane, vdd):
    """The codes where the trip can lie, from a sweep's flags and which of its points are true solutions:
    after the last true low point below the first true high one, up to that one. None when no true point
    is high. A false point never decides (on this core they come out low, with A below ground)."""
    high = [i for i, (f, ok) in enumerate(zip(flags, sane)) if ok and f > vdd / 2]
    if not high:
        return None
    h = high[0]
    low = [i for i in range(h) if sane[i]]
    return (low[-1] + 1 if low else 0), h


def transistor_trips(folder, vdd, itests, vb_ref):
    """Trip codes of the core: all 32 codes with no test current; with each test current, codes t - 3 to
    t + 3 around its target t first (a fifth of the cost), and all 32 codes again only if no true point of
    that window is high, or its first point is. At ss, 25 C, with picoamperes at B, some .dc points of the
    core end, after gmin stepping, on false operating points: A below ground and B 0.2 to 0.3 V above
    its true value. A point whose V(B) lies more than FALSE_B from vb_ref (B's voltage in the held sweep,
    which does not depend on A) or whose A is below ground does not decide: the trip is then known only as
    a range of codes (trip_range). Returns, for each test current, (least, greatest) code of that range,
    32 for none, the count of false points, and the levels swept over all codes."""
    windows = [(0, 31)] + [(max(0, t - 3), min(31, t + 3)) for t in TARGET]

    def sweep(jobs, name):
        lines = []
        for j, it, (lo, hi) in jobs:
            lines += [f"alter VITN dc = {it:.6g}", f"alter VION dc = {1 if it > 0 else 0}", f"dc VCODE {lo} {hi} 1",
                      f"wrdata trip{j}.txt v(FLAG) v(SNSB) v(SNSA)"]
        deck = CORE_DECK.format(what="trip codes", cells=header_and_cells(),
                                core=with_root(ROOT / "ip" / "cuewell_core.sp"), env=ENVIRONMENT,
                                bits=CODE_BITS.replace("{vdd}", f"{vdd}"), rhold="1e15", sweeps="\n".join(lines))
        fit.run(folder, name, deck)
        out = {}
        for j, _, (lo, hi) in jobs:
            code, cols = fit.table(folder / f"trip{j}.txt", 3)
            if len(cols) != hi - lo + 1 or int(round(code[0])) != lo:
                raise SystemExit(f"model: trip sweep {j} has {len(cols)} points, not {hi - lo + 1} from {lo}")
            out[j] = cols
        return out

    def judged(j, cols, lo):
        if j == 0:
            sane = cols[:, 2] >= 0           # no test current: no reference for B; A below ground still tells
        else:
            sane = (np.abs(cols[:, 1] - vb_ref[j - 1]) <= FALSE_B) & (cols[:, 2] >= 0)
        r = trip_range(cols[:, 0], sane, vdd)
        return (None if r is None else (lo + r[0], lo + r[1])), int(np.sum(~sane))

    currents = [0.0] + itests
    cols = sweep([(j, it, w) for j, (it, w) in enumerate(zip(currents, windows))], "trip")
    ranges, false, again = {}, 0, []
    for j, (lo, hi) in enumerate(windows):
        r, nf = judged(j, cols[j], lo)
        false += nf
        if (lo, hi) == (0, 31):
            ranges[j] = r if r is not None else (32, 32)
        elif r is None or r[0] == lo and lo > 0:
            again.append(j)       # no true point high, or the trip may lie below the window: sweep them all
        else:
            ranges[j] = r
    if again:
        cols = sweep([(j, currents[j], (0, 31)) for j in again], "trip_full")
        for j in again:
            r, nf = judged(j, cols[j], 0)
            false += nf
            ranges[j] = r if r is not None else (32, 32)
    return [ranges[j] for j in range(len(currents))], false, again


def model_trips(folder, vdd, temp_c, params, itests):
    if not OSDI.exists():
        raise SystemExit(f"model: {OSDI} is not built (make model)")
    card = " ".join(f"{k}={v:.9g}" for k, v in params.items())
    inst, models, saves = [], [], []
    for j, it in enumerate([0.0] + itests):
        inst.append(f"N{j} C0 C1 C2 C3 C4 pw{j} flag{j} tdie VDD 0 cwm{j}")
        models.append(f".model cwm{j} cuewell_model itest={it:.6g} {card}")
        saves += [f"v(pw{j})", f"v(flag{j})"]
    deck = MODEL_DECK.format(vdd=vdd, temp=temp_c, bits=CODE_BITS, instances="\n".join(inst),
                             models="\n".join(models), osdi=OSDI, saves=" ".join(saves))
    fit.run(folder, "model_dc", deck)
    _, cols = fit.table(folder / "model_dc.txt", len(saves))
    if len(cols) != 32:
        raise SystemExit(f"model: the model's sweep has {len(cols)} points, not 32")
    codes = [fit.first_high(cols[:, 2 * j + 1], vdd) for j in range(len(itests) + 1)]
    pw_err = 1000 * float(np.max(np.abs(cols[:, 0] + 0.02 * fit.CODES)))
    return codes, pw_err


def netlist_sources():
    """Which cells of $SIGNOFF_NETLIST come extracted from layout, and which from their schematics (signoff
    heads each cell with a comment line "* NAME, extracted by ..." or "* NAME")."""
    extracted, schematic = [], []
    for line in pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text().splitlines():
        m = re.match(r"^\*\s+(\w+)(,\s*extracted\b.*)?$", line)
        if m:
            (extracted if m.group(2) else schematic).append(m.group(1))
    return extracted, schematic


def main():
    start = time.time()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vneg = float(os.environ.get("SIGNOFF_VNEG", "-1.0"))
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    params, report = fit.fit_all(folder, temp_c, vdd, vneg)
    fit.save_fit(folder, params, report, temp_c)
    inet0 = calibrate(folder, vdd)
    first = test_currents(inet0)
    itests, vb_ref = corrected_currents(folder, vdd, first)
    trans, false, full = transistor_trips(folder, vdd, itests, vb_ref)
    # what the test source sinks from B at the core's V(B): monitor.TEST_SOURCE, with its 1 Tohm
    sunk = [it * (1 - math.exp(-max(v, 0) / 0.1)) + 1e-12 * v for it, v in zip(itests, vb_ref)]
    model, pw_err = model_trips(folder, vdd, temp_c, params, sunk)

    def diff(m, rng):
        """abs(model - transistors), the worst over the codes where the transistors' trip can lie."""
        return max(abs(m - rng[0]), abs(m - rng[1]))

    extracted, schematic = netlist_sources()
    print("# Where each figure comes from: trip_code_transistors*, itest_*, false_dc_points: the whole core in")
    print(f"# transistors, with {', '.join(extracted) or 'no block'} extracted from layout and {', '.join(schematic)}")
    print("# from their schematics (ip/*.sp); trip_code_model*, pw_err_max_mv: the compiled Verilog-A model; the")
    print("# differences: the model against that core. The fit's figures (mirror_rho, cmp_*, buf_*, *_fit_err_*,")
    print("# stack_factor_*, k_*, dac_step_mv): the blocks simulated alone, from the same netlists, at this corner.")
    print(f"# trip_code_transistors* is the greatest code where the core's trip can lie, trip_code_transistors_least*")
    print(f"# the least: they differ only where false .dc points (A below ground, B off its held value) lie")
    print(f"# between the last true low point and the first true high one; the differences take the worse end.")
    print(f"false_dc_points = {false}")
    print(f"trip_code_transistors = {trans[0][1]}")
    print(f"trip_code_transistors_least = {trans[0][0]}")
    print(f"trip_code_model = {model[0]}")
    print(f"trip_diff_codes = {diff(model[0], trans[0])}")
    for j, (t, it) in enumerate(zip(TARGET, itests)):
        print(f"itest_{t} = {it:.4e}")
        print(f"itest_first_{t} = {first[j]:.4e}")
        print(f"itest_model_{t} = {sunk[j]:.4e}")
        print(f"trip_code_transistors_{t} = {trans[j + 1][1]}")
        print(f"trip_code_transistors_least_{t} = {trans[j + 1][0]}")
        print(f"trip_code_model_{t} = {model[j + 1]}")
    if full:
        print(f"# the flag did not rise inside the window around {[TARGET[j - 1] for j in full]}: swept over all codes")
    print(f"in_range_diff_codes = {max(diff(m, t) for m, t in zip(model[1:], trans[1:]))}")
    print(f"pw_err_max_mv = {pw_err:.4g}")
    print(f"mirror_rho = {params['rho'] + params['drho'] * (temp_c - 25):.5g}")
    print(f"cmp_offset_mv = {1000 * params['vos']:.4g}")
    print(f"cmp_hyst_mv = {1000 * params['hys']:.4g}")
    print(f"buf_offset_mv = {1000 * params['vosb']:.4g}")
    print(f"buf_ugbw_khz = {params['fu'] / 1000:.4g}")
    print(f"buf_slew_up_v_per_us = {params['srp'] / 1e6:.4g}")
    print(f"buf_slew_down_v_per_us = {params['srn'] / 1e6:.4g}")
    for k, v in report.items():
        print(f"{k} = {v:.5g}")
    print("# fitted parameters (model/cuewell.va's names; fitted at this corner, arrays and mirror at 25 and 125 C):")
    print("# " + " ".join(f"{k}={v:.6g}" for k, v in params.items()))
    print(f"# bench time {time.time() - start:.1f} s (wall)")


if __name__ == "__main__":
    main()
