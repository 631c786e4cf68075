"""model: the Verilog-A model's trip code against the transistors', at this corner and temperature.

  1. fit        model/fit.py: the blocks simulated alone at this corner (sense array and mirror at 25 and
                125 C, comparator, DAC and buffer at this temperature) and the model's parameters fitted
  2. calibrate  .dc of the whole core (ip/cuewell_core.sp) over the 32 codes, A held at V(B), no test
                current: inet0(c) = I(P1) - I(N1); the test currents that put the balance in the lower,
                middle and upper third, itest = |inet0(t-1) inet0(t)|^0.5 / 2 for t = 5, 15, 26 (the first
                estimate of benches/inrange.py, not corrected)
  3. trip       .dc of the whole core, A free, tester mode off: over the 32 codes with no test current, and
                with each of the three over codes t - 8 to t + 4 around its target t (all 32 again if the flag
                does not rise from low inside that window): trip code = first code with FLAG high, else 32
                (as benches/trip.sp)
  4. model      the compiled model (build/cuewell.osdi, the fitted parameters) in a .dc over the 32 codes,
                the same four test currents; its trip codes the same way, and its PW at each code
Printed: trip_diff_codes = abs(model - transistors) with no test current (on these cards both are 32, no
balance in 0..31); in_range_diff_codes = the largest abs(model - transistors) of the three test currents;
pw_err_max_mv = the model's worst abs(PW + 20 mV x code) over the 32 codes; the trip codes themselves, the
fit's figures and, as comment lines, every fitted parameter and where each figure comes from. Exits non-zero
when a simulation fails or the model is not built (make model).
"""

import os
import pathlib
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
VCODE code 0 0
{bits}
xcore VDD 0 VNEG VREFN IBIAS PW ATEST SNSA SNSB C0 C1 C2 C3 C4 FLAG TMODE OK EQ cuewell_core
* A held at V(B) for the calibration (1 ohm), open otherwise (1e15 ohm)
EHOLD hold 0 SNSB 0 1
RHOLD hold SNSA {rhold}
.control
option noopiter gminfactor=100
save v(FLAG) i(EHOLD)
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
    sweeps = "dc VCODE 0 31 1\nwrdata calibration.txt i(EHOLD)"
    deck = CORE_DECK.format(what="calibration", cells=header_and_cells(), core=with_root(ROOT / "ip" / "cuewell_core.sp"),
                            env=ENVIRONMENT, bits=CODE_BITS.replace("{vdd}", f"{vdd}"), rhold=1, sweeps=sweeps)
    fit.run(folder, "calibration", deck)
    _, inet = fit.table(folder / "calibration.txt", 1)
    if len(inet) != 32:
        raise SystemExit(f"model: the calibration has {len(inet)} points, not 32")
    return inet[:, 0]


def test_currents(inet0):
    """itest for each target third, as benches/inrange.py's first estimate."""
    out = []
    for t in TARGET:
        if inet0[t - 1] >= 0 or inet0[t] >= 0:
            raise SystemExit(f"model: the core balances by itself near code {t}: {inet0[t - 1]:.3e}, {inet0[t]:.3e}")
        out.append(float(np.sqrt(inet0[t - 1] * inet0[t])) / 2)
    return out


def transistor_trips(folder, vdd, itests):
    """Trip codes of the core: all 32 codes with no test current; with each test current, codes t - 8 to
    t + 4 around its target t first (a third of the cost), and all 32 codes again only if the flag does
    not rise inside that window from low."""
    windows = [(0, 31)] + [(max(0, t - 8), min(31, t + 4)) for t in TARGET]

    def sweep(jobs, name):
        lines = []
        for j, it, (lo, hi) in jobs:
            lines += [f"alter VITN dc = {it:.6g}", f"alter VION dc = {1 if it > 0 else 0}", f"dc VCODE {lo} {hi} 1",
                      f"wrdata trip{j}.txt v(FLAG)"]
        deck = CORE_DECK.format(what="trip codes", cells=header_and_cells(),
                                core=with_root(ROOT / "ip" / "cuewell_core.sp"), env=ENVIRONMENT,
                                bits=CODE_BITS.replace("{vdd}", f"{vdd}"), rhold="1e15", sweeps="\n".join(lines))
        fit.run(folder, name, deck)
        out = {}
        for j, _, (lo, hi) in jobs:
            code, flag = fit.table(folder / f"trip{j}.txt", 1)
            if len(flag) != hi - lo + 1 or int(round(code[0])) != lo:
                raise SystemExit(f"model: trip sweep {j} has {len(flag)} points, not {hi - lo + 1} from {lo}")
            out[j] = flag[:, 0]
        return out

    currents = [0.0] + itests
    flags = sweep([(j, it, w) for j, (it, w) in enumerate(zip(currents, windows))], "trip")
    codes, again = {}, []
    for j, (lo, hi) in enumerate(windows):
        first = fit.first_high(flags[j], vdd)
        if (lo, hi) == (0, 31):
            codes[j] = first
        elif first == 0 and lo > 0 or first == 32:
            again.append(j)                # the window's first code is already high, or none is: sweep them all
        else:
            codes[j] = lo + first
    if again:
        flags = sweep([(j, currents[j], (0, 31)) for j in again], "trip_full")
        for j in again:
            codes[j] = fit.first_high(flags[j], vdd)
    return [codes[j] for j in range(len(currents))], again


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


def main():
    start = time.time()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vneg = float(os.environ.get("SIGNOFF_VNEG", "-1.0"))
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    params, report = fit.fit_all(folder, temp_c, vdd, vneg)
    inet0 = calibrate(folder, vdd)
    itests = test_currents(inet0)
    trans, full = transistor_trips(folder, vdd, itests)
    model, pw_err = model_trips(folder, vdd, temp_c, params, itests)

    print("# Where each figure comes from: trip_code_transistors*, itest_*: the whole core in transistors, the sense")
    print("# array, mirror and comparator extracted from their layouts (capacitance), the other blocks from their")
    print("# schematics (ip/*.sp); trip_code_model*, pw_err_max_mv: the compiled Verilog-A model; the differences:")
    print("# model against that core. The fit's figures: the blocks simulated alone, the same netlists, this corner.")
    print(f"trip_code_transistors = {trans[0]}")
    print(f"trip_code_model = {model[0]}")
    print(f"trip_diff_codes = {abs(model[0] - trans[0])}")
    for j, (t, it) in enumerate(zip(TARGET, itests)):
        print(f"itest_{t} = {it:.4e}")
        print(f"trip_code_transistors_{t} = {trans[j + 1]}")
        print(f"trip_code_model_{t} = {model[j + 1]}")
    if full:
        print(f"# the flag did not rise inside the window around {[TARGET[j - 1] for j in full]}: swept over all codes")
    print(f"in_range_diff_codes = {max(abs(m - t) for m, t in zip(model[1:], trans[1:]))}")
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
