"""inrange: the closed loop where the monitor decides. A bench-only test current from SNSB, sized at the corner,
puts the balance at code TARGET[level]; the whole IP (ip/cuewell.sp) runs from reset and its settled codes are
judged against the balance (with `to` set, the balance moves down in mid-run: bench follow).

Printed: itest, balance_code, p_uw, i_vdd_ua and i_vneg_ua (the mean power from VDD and the rail and their
currents over the last four waits, as bench power counts them; not with a ripple), settled (1/0), settled_code,
settled_toggle, error_codes; with `to`, the same with _up before the move, then itest_to and balance_code_to. The
method, and the runs behind its wait counts, are in doc/attempts/loop_in_range.md ("The bench").
Study parameters (no row sets them): target (any balance code), itest (the test current in amperes, in place of the
sizing: a balance anywhere in a code's step, such as just above a boundary), probe (1: V(A) - V(B) where the
synchroniser's first flop takes the flag, 2 clocks before each decision, PW and the flag there, the static flag at
that code from a .dc of the core with A free, and the comparator's trip with A held at B + v at the codes of the
last decisions) and mcomp (the stacks' middle nodes joined and driven from the code bits, benches/lean.py). Exits
non-zero when a simulation fails or the search's model did not load.
"""

import os
import pathlib
import re

import numpy as np

from monitor import ENVIRONMENT, TCLK, WAIT, decision_codes, run, table, test_source, with_root, ROOT
import monitor

MCOMP = float(os.environ.get("SIGNOFF_MCOMP", "0"))   # study parameter mcomp (benches/lean.py, join_mids)


def header_and_cells():
    """The header and the cells' netlist; with the study parameter mcomp, the stacks' middle nodes joined and
    driven from the code bits (a copy in the run folder, benches/lean.py's join_mids)."""
    if not MCOMP:
        return monitor.header_and_cells()
    from lean import join_mids
    path = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "cells_mcomp.spice"
    path.write_text(join_mids(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text(), MCOMP))
    return f".include {os.environ['SIGNOFF_HEADER']}\n.include {path}\n"

TARGET = {1: 5, 2: 15, 3: 26, 4: 10, 5: 20}   # lower, middle and upper third of 0..31; 4 and 5 between them
EXTRA = {25: 24, 125: 8}          # waits after the walk to the balance, by temperature (B's recovery) at ss
EXTRA_FAST = 8                    # at tt and ff, every temperature (step 4 of the docstring)
EXTRA_UP = {25: 8}                # the balance moving down (to = level): waits after the walk up, then
EXTRA_DOWN = {25: 12}             # after the walk down (step 5 of the docstring)
WINDOW = 3                        # the balance sweep's codes either side of the target (step 3 of the docstring)
T_RESET = 100e-6
# VDD ripple of the loop deck (row parameter ripple, in mV, 0 when not set): a square wave of +-ripple around {vdd}
# at 1.1 kHz, not locked to CLK, its edges tanh(318 cos(2 pi f t)): 10 to 90 % in 1 us, on a plateau at t = 0
RIPPLE_HZ = 1.1e3
RIPPLE_K = 318

DC_DECK = """inrange: balance sweep of the core (benches/inrange.py)
{cells}
{core}
{env}
{test}
VTMODE TMODE 0 0
VEQ EQ 0 0
VBOOST BOOST 0 0
VCODE code 0 0
BC0 C0 0 V={{vdd}}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
BC1 C1 0 V={{vdd}}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
BC2 C2 0 V={{vdd}}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
BC3 C3 0 V={{vdd}}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
BC4 C4 0 V={{vdd}}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
xcore VDD 0 VNEG VREFN IBIAS PW ATEST SNSA SNSB C0 C1 C2 C3 C4 FLAG TMODE OK EQ BOOST cuewell_core
* A held at V(B): i(EHOLD) = I(P1) - I(N1) (a source's current is taken into its + node)
EHOLD hold 0 SNSB 0 1
RHOLD hold SNSA 1
.control
save i(EHOLD) v(SNSB) v(PW)
* every point of the core ends in gmin stepping (doc/attempts/ci_time.md, attempt 4): go there at once, gmin
* by 100 a step, as benches/trip.sp and benches/model.py do; a transient fallback runs 1 s (doc/failures.md, 53)
option noopiter gminfactor=100
optran 0 1 1 1m 1 0
dc VCODE {first} {last} 1
wrdata {name}.txt i(EHOLD) v(SNSB) v(PW)
.endc
.end
"""

# the comparator's static trip at one code: A held at V(B) + v(VOFF), v swept, the flag at VDD/2
TRIP_DECK = """inrange: the comparator's static trip at code {code}, A held at B + v (benches/inrange.py)
{cells}
{core}
{env}
{test}
VTMODE TMODE 0 0
VEQ EQ 0 0
VBOOST BOOST 0 0
VCODE code 0 {code}
BC0 C0 0 V={{vdd}}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
BC1 C1 0 V={{vdd}}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
BC2 C2 0 V={{vdd}}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
BC3 C3 0 V={{vdd}}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
BC4 C4 0 V={{vdd}}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
xcore VDD 0 VNEG VREFN IBIAS PW ATEST SNSA SNSB C0 C1 C2 C3 C4 FLAG TMODE OK EQ BOOST cuewell_core
EHOLD hold 0 SNSB 0 1
VOFF hold2 hold 0
RHOLD hold2 SNSA 1
.control
save v(FLAG)
option noopiter gminfactor=100
optran 0 1 1 1m 1 0
dc VOFF -8m 4m 0.2m
wrdata {name}.txt v(FLAG)
.endc
.end
"""

FLAG_DECK = """inrange: the comparator's flag over codes, A free (benches/inrange.py)
{cells}
{core}
{env}
{test}
VTMODE TMODE 0 0
VEQ EQ 0 0
VBOOST BOOST 0 0
VCODE code 0 0
BC0 C0 0 V={{vdd}}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
BC1 C1 0 V={{vdd}}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
BC2 C2 0 V={{vdd}}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
BC3 C3 0 V={{vdd}}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
BC4 C4 0 V={{vdd}}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
xcore VDD 0 VNEG VREFN IBIAS PW ATEST SNSA SNSB C0 C1 C2 C3 C4 FLAG TMODE OK EQ BOOST cuewell_core
.control
save v(FLAG) v(SNSA) v(SNSB)
option noopiter gminfactor=100 gmin=1e-15
optran 0 1 1 1m 1 0
dc VCODE {first} {last} 1
wrdata {name}.txt v(FLAG) v(SNSA) v(SNSB)
.endc
.end
"""

LOOP_DECK = """inrange: the closed loop from reset with the balance inside the range (benches/inrange.py)
{cells}
{core}
{top}
.param tclk={tclk}
{env}
{test}
* CLK: a smooth 32.768 kHz square wave, tanh of a sine (10 to 90 % in about 0.5 us), as a crystal
* oscillator gives it: pulse corners made the solver restart from 1 ns steps at each edge (doc/failures.md)
BCLKS clks 0 V = {{vdd}}/2*(1 + tanh(20*sin(6.283185307179586*time/{{tclk}})))
RCLK clks CLK 1k
* logic inputs through 1 kohm or tied by 1 kohm alone (a source right on one stopped runs of the drawn core)
VRST rsts 0 pwl(0 0 {treset} 0 {treset_on} {{vdd}})
RRST rsts RST_N 1k
RHOLD HOLD 0 1k
RTMODE TMODE 0 1k
RTC0 TCODE0 0 1k
RTC1 TCODE1 0 1k
RTC2 TCODE2 0 1k
RTC3 TCODE3 0 1k
RTC4 TCODE4 0 1k
xdut VDD 0 VNEG VREFN IBIAS CLK RST_N HOLD TMODE TCODE0 TCODE1 TCODE2 TCODE3 TCODE4
+ PW ATEST TFLAG CODE0 CODE1 CODE2 CODE3 CODE4 SNSA SNSB cuewell
.control
save v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4){probe_save}
{{power_save}}
* largest step 10 us: CLK reaches no transistor, only the search's input bridge; a largest step of
* 2 us cost 1.2 times the CPU for the same decisions (inrange, tt, 125 C, level 1, 2026-12-23)
tran 1u {tstop} 0 10u{probe_wr}
{{power}}
linearize v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4)
wrdata codes.txt v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4)
.endc
.end
"""


def level_from_env():
    for key in ("SIGNOFF_LEVEL", "SIGNOFF_level"):
        if key in os.environ:
            level = int(float(os.environ[key]))
            if level not in TARGET:
                raise SystemExit(f"inrange: level {level} is not one of {sorted(TARGET)}")
            return level
    raise SystemExit(f"inrange: no level set (the rows set level = one of {sorted(TARGET)})")


def judged_decisions():
    """4 decisions; with a ripple, one beat of its edges (2 f) against the decisions (CLK / WAIT), so that the
    figure holds at every phase of the ripple to the waits (14 at 1.1 kHz: 6.6 ms)."""
    if not float(os.environ.get("SIGNOFF_RIPPLE", "0")):
        return 4
    rate = 1 / (WAIT * TCLK)
    return max(4, int(np.ceil(rate / abs(2 * RIPPLE_HZ - rate))))


def loop_environment():
    """ENVIRONMENT with VDD carrying the row's ripple (SIGNOFF_RIPPLE, in mV), if any."""
    ripple = float(os.environ.get("SIGNOFF_RIPPLE", "0"))
    if not ripple:
        return ENVIRONMENT
    source = (f"BVDD VDD 0 V = {{vdd}} + {ripple * 1e-3:.6g}*tanh({RIPPLE_K}*cos(6.283185307179586*{RIPPLE_HZ:g}*time))")
    return ENVIRONMENT.replace("VDD VDD 0 {vdd}", source, 1)


def balance_sweep(folder, name, itest, core, first=0, last=31):
    """I(P1) - I(N1) with A held at V(B), at codes first..last (i(EHOLD): what A takes from the holder reversed),
    indexed by code: entries outside first..last are nan."""
    deck = DC_DECK.format(cells=header_and_cells(), core=core, env=ENVIRONMENT, test=test_source(itest), name=name,
                          first=first, last=last)
    (folder / f"{name}.txt").unlink(missing_ok=True)
    run(folder, name, deck)
    _, values = table(folder / f"{name}.txt", 3)
    if len(values) != last - first + 1:
        raise SystemExit(f"inrange: {name} has {len(values)} points, not {last - first + 1}")
    inet = np.full(32, np.nan)
    inet[first:last + 1] = values[:, 0]
    return inet


def to_level_from_env():
    """The level the balance moves to in mid-run (the row sets to = ...), None when it stays."""
    for key in ("SIGNOFF_TO", "SIGNOFF_to"):
        if key in os.environ:
            to = int(float(os.environ[key]))
            if to not in TARGET:
                raise SystemExit(f"inrange: to = {to} is not one of {sorted(TARGET)}")
            return to
    return None


def size_test_current(folder, core, inet0, target, tag="", full=True):
    """The test current that puts the balance between codes target - 1 and target, and the balance code.
    With full False (a balance that is printed only) and the sign found between the two codes, the balance
    code is target, from the two codes alone, with no sweep of the range.
    The sizing looks at those two codes alone; the balance code comes from a sweep of codes target - 3 to
    target + 3 with the current found, and of all 32 codes when the sign does not change inside them (each .dc
    point of the whole core ends in gmin stepping, about 0.5 s: the short sweeps keep the bench to a few points)."""
    if inet0[target - 1] >= 0 or inet0[target] >= 0:
        raise SystemExit(f"inrange: the core balances by itself near code {target}: {inet0[target - 1]:.3e}, "
                         f"{inet0[target]:.3e}; no test current is needed there")
    itest = float(np.sqrt(inet0[target - 1] * inet0[target])) / 2
    inet = balance_sweep(folder, f"size{tag}", itest, core, target - 1, target)
    # the test current also moves B, and with it the singles' drain voltage: correct it until the balance
    # falls between codes target - 1 and target (two corrections at most)
    for k in range(2):
        lo, hi = inet[target - 1], inet[target]
        if lo < 0 <= hi:
            break
        mid = float(np.sqrt(abs(lo * hi)))
        itest += mid / 2 if hi < 0 else -mid / 2
        inet = balance_sweep(folder, f"size{tag}{k + 2}", itest, core, target - 1, target)
    if not full and inet[target - 1] < 0 <= inet[target]:
        return itest, target
    return itest, balance_near(folder, core, itest, target, tag)


def balance_near(folder, core, itest, target, tag=""):
    """The balance with the test current itest: codes target - 3 to target + 3; where the sign changes inside
    them (below at the window's first code, or that code is 0), that is the balance; else all 32 codes."""
    first, last = max(0, target - WINDOW), min(31, target + WINDOW)
    inet = balance_sweep(folder, f"balance{tag}", itest, core, first, last)
    up = np.nonzero(inet >= 0)[0]
    if len(up) and (first == 0 or inet[first] < 0):
        return int(up[0])
    inet = balance_sweep(folder, f"balance_all{tag}", itest, core)
    up = np.nonzero(inet >= 0)[0]
    return int(up[0]) if len(up) else 32


def moving_test_source(itest, itest_to, t_move):
    """The test source of monitor.TEST_SOURCE, its current moving from itest to itest_to at t_move (a tanh
    step of 10 us, with no breakpoint for the solver)."""
    return (f"BTEST SNSB 0 I = ({itest:.6g} + {itest_to - itest:.6g}*0.5*(1 + tanh((time - {t_move:.9g})/5e-6)))"
            f"*(1 - exp(-max(v(SNSB), 0)/0.1)) + 1e-12*v(SNSB)")


def power_lines(t_stop):
    """Control lines (a save before the transient, the rest after it) for the mean power from VDD and the rail over
    the last four waits, counted as bench power counts it: IBIAS's source hangs from VDD, so it is in VDD's current;
    VREFN is not a supply. Four whole waits hold four decisions (and, toggling, four clocks of the buffer's boost)
    wherever they start. None with a VDD ripple (no row reads the power there)."""
    if float(os.environ.get("SIGNOFF_RIPPLE", "0")):
        return "", ""
    window = f"from={t_stop - 4 * WAIT * TCLK:.9g} to={t_stop:.9g}"
    return "save i(VDD) i(VNEGS) v(VDD) v(vnegs)", "\n".join([
        "let p_supplies = -(v(VDD)*i(VDD) + v(vnegs)*i(VNEGS))",
        f"meas tran p_mean avg p_supplies {window}",
        f"meas tran i_vdd_mean avg i(VDD) {window}",
        f"meas tran i_vneg_mean avg i(VNEGS) {window}",
        "echo power_uw = $&p_mean $&i_vdd_mean $&i_vneg_mean"])


def print_power(log):
    """p_uw (the mean power of power_lines, in uW), i_vdd_ua and i_vneg_ua (drawn from VDD and from the rail)."""
    if float(os.environ.get("SIGNOFF_RIPPLE", "0")):
        return
    found = re.findall(r"^power_uw = (\S+) (\S+) (\S+)", log, re.M)
    if not found:
        raise SystemExit("inrange: the loop printed no power")
    p, i_vdd, i_vneg = (float(v) for v in found[-1])
    print(f"p_uw = {p * 1e6:.4f}")
    print(f"i_vdd_ua = {-i_vdd * 1e6:.4f}")
    print(f"i_vneg_ua = {i_vneg * 1e6:.4f}")


def probe_report(folder, core, itest, target, t, codes, t_stop):
    """V(A) - V(B) where the synchroniser takes the flag (2 clocks before each decision), against the flag's
    static trip: a .dc of the core with A free over codes target - 4 .. target + 4, and the comparator's trip
    (A held at B + v) at the codes of the last four decisions."""
    first, last = max(0, target - 4), min(31, target + 4)
    deck = FLAG_DECK.format(cells=header_and_cells(), core=core, env=ENVIRONMENT, test=test_source(itest),
                            name="flags", first=first, last=last)
    (folder / "flags.txt").unlink(missing_ok=True)
    run(folder, "flags", deck)
    _, fv = table(folder / "flags.txt", 3)
    vdd = float(os.environ["SIGNOFF_VDD"])
    static = {first + i: int(fv[i, 0] > vdd / 2) for i in range(len(fv))}
    up = [c for c in sorted(static) if static[c]]
    print(f"static_trip = {up[0] if up else 'none'} (flags " +
          " ".join(f"{c}:{static[c]}" for c in sorted(static)) + ")")
    tp, pv = table(folder / "probe.txt", 4)
    k = np.arange(int(t_stop / TCLK))
    held = np.rint(np.interp((k + 0.5) * TCLK, t, codes)).astype(int)
    changed = np.nonzero(held[1:] != held[:-1])[0] + 1
    if not len(changed):
        raise SystemExit("inrange: the loop's code never moved, nothing to probe")
    phase = changed[-1] % WAIT
    # the static trip (A held at B + v) at the codes of the last decisions: the margin of each decision there
    vtrip = {}
    for c in sorted(set(int(held[e - 1]) for e in range(phase, len(held), WAIT)[-4:])):
        deck = TRIP_DECK.format(cells=header_and_cells(), core=core, env=ENVIRONMENT, test=test_source(itest),
                                name=f"trip{c}", code=c)
        (folder / f"trip{c}.txt").unlink(missing_ok=True)
        run(folder, f"trip{c}", deck)
        voff, v = table(folder / f"trip{c}.txt", 1)
        hi = np.nonzero(v[:, 0] > vdd / 2)[0]
        if len(hi) and 0 < hi[0] and np.all(v[hi[0]:, 0] > vdd / 2):
            j = hi[0]
            vtrip[c] = 1e3 * float(np.interp(vdd / 2, v[j - 1:j + 1, 0], voff[j - 1:j + 1]))
            print(f"vtrip_mv_{c} = {vtrip[c]:.4f}")
        else:
            print(f"vtrip_mv_{c} = none (the flag does not cross VDD/2 once over -8 to 4 mV)")
    for e in range(phase, len(held), WAIT):
        ts = (e - 2) * TCLK                 # the synchroniser's first flop takes the flag here
        c_wait = int(held[e - 1])           # the code during the wait that this decision judges
        amb = 1e3 * (np.interp(ts, tp, pv[:, 0]) - np.interp(ts, tp, pv[:, 1]))
        fl = int(np.interp(ts, tp, pv[:, 3]) > vdd / 2)
        pw = 1e3 * np.interp(ts, tp, pv[:, 2])
        st = static.get(c_wait, "-")
        margin = f", A-B - vtrip {amb - vtrip[c_wait]:+.3f} mV" if c_wait in vtrip else ""
        print(f"decision at {e * TCLK * 1e3:.3f} ms: code {c_wait}, A-B {amb:+.3f} mV{margin}, PW {pw:.2f} mV, "
              f"flag {fl}, static {st}"
              f"{'  LEAN' if st != '-' and fl != st else ''}")


def report(seen, balance_code, suffix=""):
    last = seen[-judged_decisions():]
    settled = max(last) - min(last) <= 1
    print(f"settled{suffix} = {int(settled)}")
    print(f"settled_code{suffix} = {min(last)}")
    print(f"settled_toggle{suffix} = {max(last) - min(last)}")
    print(f"error_codes{suffix} = {max(abs(c - balance_code) for c in last)}")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    level = level_from_env()
    to = to_level_from_env()
    target = int(float(os.environ.get("SIGNOFF_TARGET", TARGET[level])))
    core = with_root(ROOT / "ip" / "cuewell_core.sp")
    if MCOMP:
        from lean import core_with_mids
        core = core_with_mids(core)

    # a study run may set the test current itself (itest, amperes: a balance anywhere in a code's step, such as
    # just above a boundary); no row sets it
    itest_set = os.environ.get("SIGNOFF_ITEST")
    if itest_set is not None and to is None:
        itest = float(itest_set)
        balance_code = balance_near(folder, core, itest, target)
    else:
        itest_set = None
    inet0 = balance_sweep(folder, "calibration", 0.0, core, target - 1, target) if itest_set is None else None
    if to is not None:
        inet0_to = balance_sweep(folder, "calibration_to", 0.0, core, TARGET[to] - 1, TARGET[to])
        inet0 = np.where(np.isnan(inet0), inet0_to, inet0)
    # with the balance moving (to set), the first balance judges nothing (printed only, suffix _up)
    if itest_set is None:
        itest, balance_code = size_test_current(folder, core, inet0, target, full=to is None)
    if to is not None:
        if TARGET[to] >= target:
            raise SystemExit(f"inrange: to = {to} (code {TARGET[to]}) is not below level {level} (code {target})")
        itest_to, balance_to = size_test_current(folder, core, inet0, TARGET[to], tag="_to")

    temp = float(os.environ["SIGNOFF_TEMP"])
    if temp not in EXTRA:
        raise SystemExit(f"inrange: no wait count for {temp} C (rows run at {sorted(EXTRA)} C)")
    if to is not None and temp not in EXTRA_UP:
        raise SystemExit(f"inrange: no wait count for a moving balance at {temp} C (rows run at {sorted(EXTRA_UP)} C)")
    if to is None:
        extra = EXTRA[temp] if os.environ.get("SIGNOFF_PROCESS", "ss") == "ss" else EXTRA_FAST
        waits = target + extra + judged_decisions() - 4   # a longer judged window ends as late after the walk
        test = test_source(itest)
    else:
        waits_up = target + EXTRA_UP[temp]
        t_move = T_RESET + (waits_up + 0.5) * WAIT * TCLK   # mid-wait, away from a decision
        waits = waits_up + (target - TARGET[to]) + EXTRA_DOWN[temp]
        test = moving_test_source(itest, itest_to, t_move)
    t_stop = T_RESET + waits * WAIT * TCLK
    probe = bool(float(os.environ.get("SIGNOFF_PROBE", "0")))
    deck = LOOP_DECK.format(
        cells=header_and_cells(), core=core, top=with_root(ROOT / "ip" / "cuewell.sp"), tclk=f"{TCLK:.12g}",
        env=loop_environment(), test=test, treset=f"{T_RESET:.9g}", treset_on=f"{T_RESET + 10e-9:.9g}",
        tstop=f"{t_stop:.9g}", probe_save=" v(SNSA) v(SNSB) v(PW) v(xdut.flag)" if probe else "",
        probe_wr="\nwrdata probe.txt v(SNSA) v(SNSB) v(PW) v(xdut.flag)" if probe else "")
    power_save, power = power_lines(t_stop)
    deck = deck.replace("{power_save}", power_save, 1).replace("{power}", power, 1)
    (folder / "codes.txt").unlink(missing_ok=True)
    log = run(folder, "loop", deck)
    t, bits = table(folder / "codes.txt", 5)
    codes = (bits / vdd) @ (2 ** np.arange(5))
    print(f"itest = {itest:.4e}")
    print(f"balance_code = {balance_code}")
    print_power(log)
    if to is None:
        seen = decision_codes(t, codes, t_stop)
        report(seen, balance_code)
        print("decisions: " + " ".join(map(str, seen)))
        if probe:
            probe_report(folder, core, itest, target, t, codes, t_stop)
        return
    # the balance moved: the figures without a suffix judge the loop against the new balance; _up says where
    # it stood when the balance moved
    before = decision_codes(t, codes, t_move)
    after = decision_codes(t, codes, t_stop, t_start=t_move)
    report(before, balance_code, "_up")
    print(f"itest_to = {itest_to:.4e}")
    print(f"balance_code_to = {balance_to}")
    report(after, balance_to)
    print("decisions: " + " ".join(map(str, before)) + " | " + " ".join(map(str, after)))


if __name__ == "__main__":
    main()
