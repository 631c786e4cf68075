"""logic: the search's self-checking bench, closed around the Verilog-A model of the monitor.

The search runs as in the IP: build/search_cosim.so (made by `make` from rtl/) through ngspice's d_cosim,
its code bits into the model cuewell_model (model/cuewell.va, build/cuewell.osdi from `make model`) and the
model's flag back into the search. The model stands in for the analog core: the DAC's tap and the buffer
drive PW, and the flag answers the mirrored currents at PW. No transistor is simulated, so no corner bears
on this bench (row logic_bench at tt; the model's defaults are its typical fit).

Four runs, each its own ngspice transient (a test current is a parameter of the model):
  tester   ITEST (the balance inside the range): RST_N low to 100 us, the loop runs 3 waits, then CLK stops
           and tester mode sweeps TCODE 0..31, one SLOT a code: code = TCODE and TFLAG = flag at every code;
           the model's balance is the first code with the flag high (hysteresis off, hen = 0); eq stays low.
           Out of tester mode the loop's code is back, with no clock; then tester mode with TCODE 17 and
           vneg_ok falling: code 0 at once, in tester mode and out of it.
  loop     ITEST: from reset the loop walks to the balance and runs SETTLE more waits: the codes after the
           last 4 decisions lie within 1 code of the balance. Then HOLD for 4 waits (no decision, the code
           frozen; the next decision a whole wait plus the synchroniser's 2 clocks after the release), then
           vneg_ok low for 2 waits with CLK running (code 0 at once and no decision), and back: the loop
           starts again from code 0. TFLAG stays low throughout (TMODE low).
  rail31   no test current: the flag stays low, the loop walks to 31 and stays there.
  rail0    a test current far above the singles' current: the flag stays high, and the code stays at 0.
In every run each decision (a rising edge of eq, which is high for the one clock after each decision, also
at the rails) is checked against the model's flag as the synchroniser took it, 2 clocks before: flag high,
one code down (none below 0); flag low, one code up (none above 31). The flag must then be a clean level.
boost (the buffer's full bias) is checked with it: high for the BOOST clocks after a decision that moved the
code and low after them, low after a decision at a rail; high in reset and through the release, high while
vneg_ok is low, low in the middle of every wait, high throughout tester mode and after it while CLK is stopped.

Printed: each failed check ("FAILED NAME: detail"), balance_code, checks (the number made) and failures
(the number failed). A run that decides less often than it should fails its count check (NAME_decided).
Exits non-zero when a simulation fails, or a built library is missing or older than its sources.
"""

import os
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
from monitor import TCLK, WAIT, pwl, run, table  # noqa: E402

VDD = 1.8
ITEST = 3e-10            # the trip rows' middle-third test current (0.3 nA from B)
ITEST_RAIL0 = 2e-8       # far above the singles' current at every code: the flag stays high
T_RESET = 100e-6         # RST_N low until then
SLOT = 40e-6             # tester mode: one code each slot (PW settles in a few us)
SETTLE = 10              # waits after the walk to the balance
BOOST = 1                # clocks of full bias after a change of the code (rtl/search_cosim.sv)
COSIM = ROOT / "build" / "search_cosim.so"
OSDI = ROOT / "build" / "cuewell.osdi"
SOURCES = {COSIM: [ROOT / "rtl" / "search.sv", ROOT / "rtl" / "search_cosim.sv"], OSDI: [ROOT / "model" / "cuewell.va"]}

DECK = """logic: the search through d_cosim closed around the model of the monitor ({name}, benches/logic.py)
VDD vdd 0 {vdd}
VTDIE tdie 0 25
* CLK: a smooth 32.768 kHz square wave, tanh of a sine, rising edges at whole periods; it runs only inside
* the windows given, each opened and closed a quarter period before a rising edge, where it is low
BCLK clk 0 V = {vdd}/2*(1 + tanh(20*sin(6.283185307179586*time/{tclk})))*({gate})
VRST rst_n 0 {rst_n}
VHOLD hold 0 {hold}
VTMODE tmode 0 {tmode}
VOK ok 0 {ok}
VTC0 tc0 0 {tc0}
VTC1 tc1 0 {tc1}
VTC2 tc2 0 {tc2}
VTC3 tc3 0 {tc3}
VTC4 tc4 0 {tc4}
* the search as in ip/cuewell.sp: in = {{clk, rst_n, hold, tmode, vneg_ok, tcode4..0, flag}},
* out = {{boost, eq, tflag, code4..0}}
ain [clk rst_n hold tmode ok tc4 tc3 tc2 tc1 tc0 flag] [dclk drst dhold dtm dok dt4 dt3 dt2 dt1 dt0 dflag] adc
.model adc adc_bridge in_low={half} in_high={half}
asearch [dclk drst dhold dtm dok dt4 dt3 dt2 dt1 dt0 dflag] [dbst deq dtf dc4 dc3 dc2 dc1 dc0] null srch
.model srch d_cosim simulation="{cosim}"
aout [dbst deq dtf dc4 dc3 dc2 dc1 dc0] [boost eqn tflag c4 c3 c2 c1 c0] dac
.model dac dac_bridge out_low=0 out_high={vdd} t_rise=1u t_fall=1u
* the model of the analog core: code bits in, PW and the flag out
NMON c0 c1 c2 c3 c4 pw flag tdie vdd 0 monitor
.model monitor cuewell_model itest={itest:.6g}
.control
pre_osdi {osdi}
set num_threads=1
save v(c0) v(c1) v(c2) v(c3) v(c4) v(flag) v(tflag) v(eqn) v(pw) v(boost)
tran 1u {tstop:.9g} 0 2u
wrdata {name}.txt v(c0) v(c1) v(c2) v(c3) v(c4) v(flag) v(tflag) v(eqn) v(pw) v(boost)
.endc
.end
"""


class Checks:
    """Named checks: each one made counts, each one failed is printed."""

    def __init__(self):
        self.made = 0
        self.failed = []

    def __call__(self, name, ok, detail=""):
        self.made += 1
        if not ok:
            self.failed.append(f"{name}: {detail}")
        return ok


def edge(k):
    """Time of CLK's k-th rising edge (the sine's upward zero crossing)."""
    return k * TCLK


def quiet(k):
    """A quarter period before rising edge k: CLK is low there, so a window opens or closes smoothly."""
    return (k - 0.25) * TCLK


def gate(windows):
    return " + ".join(f"(time >= {a:.9g})*(time < {b:.9g})" for a, b in windows)


def steps(points):
    """PWL of a logic level from (time, 0 or 1) pairs."""
    return pwl([(t, VDD * v) for t, v in points]) if len(points) > 1 else f"{VDD * points[0][1]:g}"


class Waves:
    """The saved vectors of one run, read at any time."""

    def __init__(self, path):
        self.t, v = table(path, 10)
        self.bits, self.flag, self.tflag, self.eq, self.pw = v[:, :5], v[:, 5], v[:, 6], v[:, 7], v[:, 8]
        self.boost = v[:, 9]

    def code(self, t):
        bits = [np.interp(t, self.t, self.bits[:, b]) for b in range(5)]
        return sum((1 << b) * (np.asarray(x) > VDD / 2) for b, x in enumerate(bits))

    def level(self, wave, t):
        """0 or 1 where the wave is within 10 % of a rail, else None."""
        v = float(np.interp(t, self.t, wave))
        return 0 if v < 0.1 * VDD else 1 if v > 0.9 * VDD else None

    def decisions(self, t0=0.0, t1=np.inf):
        """Clock edges (their index) of the decisions between t0 and t1: eq's rising edges."""
        high = self.eq > VDD / 2
        rise = np.nonzero(high[1:] & ~high[:-1])[0] + 1
        times = self.t[rise]
        return [int(np.rint(t / TCLK)) for t in times if t0 <= t < t1]


def check_decisions(w, check, run_name, t0=0.0, t1=np.inf):
    """Each decision against the flag that the synchroniser took 2 clocks before it; returns the codes after."""
    after = []
    for k in w.decisions(t0, t1):
        before_code = int(w.code(edge(k) - 0.25 * TCLK))
        after_code = int(w.code(edge(k) + 0.25 * TCLK))
        f0 = w.level(w.flag, edge(k - 2) - 0.1 * TCLK)
        f1 = w.level(w.flag, edge(k - 2) + 0.1 * TCLK)
        name = f"{run_name}_decision_{edge(k) * 1e3:.3f}ms"
        if not check(name + "_flag_clean", f0 is not None and f0 == f1, f"flag around the sampling edge {f0}, {f1}"):
            continue
        want = max(before_code - 1, 0) if f0 else min(before_code + 1, 31)
        check(name, after_code == want, f"flag {f0}: code {before_code} -> {after_code}, expected {want}")
        after.append(after_code)
        # boost: high for the BOOST clock after a decision that moved the code, low after it (and at a rail)
        b_in = w.level(w.boost, edge(k) + 0.5 * TCLK)
        b_out = w.level(w.boost, edge(k + BOOST) + 0.5 * TCLK)
        moved = after_code != before_code
        check(name + "_boost", b_in == int(moved) and b_out == 0,
              f"code {before_code} -> {after_code}: boost {b_in} in the clock after, {b_out} {BOOST} clocks on")
    return after


def run_tester(folder, check):
    k_rel = int(np.ceil(T_RESET / TCLK))                  # first edge after the release
    k_stop = k_rel + 2 + 3 * WAIT + 2                      # 3 decisions made, CLK stops after 2 more periods
    t_tm = quiet(k_stop) + 20e-6                            # tester mode on, CLK stopped
    t_out = t_tm + 32 * SLOT                                # tester mode off: the loop's code
    t_tm2 = t_out + 50e-6                                   # tester mode again, TCODE 17
    t_bad = t_tm2 + 50e-6                                   # vneg_ok falls
    t_out2 = t_bad + 50e-6                                  # tester mode off, vneg_ok still low
    t_stop = t_out2 + 50e-6
    tcode = [(0, 0)] + [(t_tm + c * SLOT, c) for c in range(32)] + [(t_tm2, 17)]
    deck = DECK.format(
        name="tester", vdd=VDD, half=VDD / 2, tclk=f"{TCLK:.12g}", gate=gate([(0, quiet(k_stop))]),
        rst_n=steps([(0, 0), (T_RESET, 1)]), hold="0", tmode=steps([(0, 0), (t_tm, 1), (t_out, 0),
                                                                         (t_tm2, 1), (t_out2, 0)]),
        ok=steps([(0, 1), (t_bad, 0)]),
        **{f"tc{b}": steps([(t, (c >> b) & 1) for t, c in tcode]) for b in range(5)},
        cosim=COSIM, osdi=OSDI, itest=ITEST, tstop=t_stop)
    (folder / "tester.txt").unlink(missing_ok=True)
    run(folder, "tester", deck)
    w = Waves(folder / "tester.txt")

    loop_codes = check_decisions(w, check, "tester", 0, t_tm)
    check("tester_loop_decided", len(loop_codes) == 3, f"{len(loop_codes)} decisions before tester mode, expected 3")
    loop_code = int(w.code(t_tm - 5e-6))
    flags = []
    bad_code, bad_tflag, unclean = [], [], []
    for c in range(32):
        t = t_tm + (c + 1) * SLOT - 2e-6
        got = int(w.code(t))
        f = w.level(w.flag, t)
        tf = w.level(w.tflag, t)
        if got != c:
            bad_code.append(f"{c}->{got}")
        if f is None:
            unclean.append(c)
        elif tf != f:
            bad_tflag.append(f"{c}: flag {f}, TFLAG {tf}")
        flags.append(f)
    check("tester_code_is_tcode", not bad_code, "TCODE->code " + ", ".join(bad_code))
    check("tester_tflag_is_flag", not bad_tflag, "; ".join(bad_tflag))
    check("tester_flag_clean", not unclean, f"flag not at a rail at codes {unclean}")
    during = (w.t > t_tm + 5e-6) & (w.t < t_out)
    check("tester_eq_low", bool(during.any()) and float(w.eq[during].max()) < 0.1 * VDD,
          f"eq up to {float(w.eq[during].max()) if during.any() else float('nan'):.3g} V in tester mode")
    check("tester_boost_high", bool(during.any()) and float(w.boost[during].min()) > 0.9 * VDD,
          f"boost down to {float(w.boost[during].min()) if during.any() else float('nan'):.3g} V in tester mode")
    after = (w.t > t_out + 5e-6) & (w.t < t_tm2)
    check("boost_after_tester_no_clock", bool(after.any()) and float(w.boost[after].min()) > 0.9 * VDD,
          "boost fell after tester mode with CLK stopped (the window after it needs clock edges)")
    high = [c for c, f in enumerate(flags) if f == 1]
    balance = high[0] if high else 32
    check("balance_in_range", 2 <= balance <= 29,
          f"the test current {ITEST:g} A puts the model's balance at {balance}, not inside 2..29")
    check("flag_monotonic", high == list(range(balance, 32)), f"flag high at codes {high}")
    got = int(w.code(t_out + 20e-6))
    check("tester_leaves_loop_code", got == loop_code, f"code {got} after tester mode, the loop's was {loop_code}")
    got = int(w.code(t_bad - 5e-6))
    check("tester_again_tcode_17", got == 17, f"code {got}")
    got = int(w.code(t_bad + 5e-6))
    check("vneg_ok_forces_0_in_tester", got == 0, f"code {got} 5 us after vneg_ok fell, CLK stopped")
    got = int(w.code(t_stop - 5e-6))
    check("vneg_ok_forces_0_no_clock", got == 0, f"code {got} out of tester mode, vneg_ok low, CLK stopped")
    return balance


def run_loop(folder, check, balance):
    k_rel = int(np.ceil(T_RESET / TCLK))
    first = k_rel + 2 + WAIT - 1                            # edge of the first decision (checked below)
    walk = min(balance, 31) + SETTLE
    k_hold = first + (walk - 1) * WAIT + WAIT // 2          # HOLD rises mid-wait, after `walk` decisions
    k_unhold = k_hold + 4 * WAIT
    k_bad = k_unhold + 3 * WAIT + WAIT // 2 + 2             # vneg_ok falls mid-wait
    k_ok = k_bad + 2 * WAIT
    k_end = k_ok + 2 + 2 * WAIT + 4
    t_stop = edge(k_end)
    deck = DECK.format(
        name="loop", vdd=VDD, half=VDD / 2, tclk=f"{TCLK:.12g}", gate=gate([(0, t_stop + TCLK)]),
        rst_n=steps([(0, 0), (T_RESET, 1)]), hold=steps([(0, 0), (quiet(k_hold), 1),
                                                                 (quiet(k_unhold), 0)]),
        tmode="0", ok=steps([(0, 1), (quiet(k_bad), 0), (quiet(k_ok), 1)]),
        **{f"tc{b}": "0" for b in range(5)}, cosim=COSIM, osdi=OSDI, itest=ITEST, tstop=t_stop)
    (folder / "loop.txt").unlink(missing_ok=True)
    run(folder, "loop", deck)
    w = Waves(folder / "loop.txt")

    check("tflag_low_out_of_tester", float(w.tflag.max()) < 0.1 * VDD,
          f"TFLAG up to {float(w.tflag.max()):.3g} V with TMODE low")
    check("boost_in_reset", w.level(w.boost, 0.5 * T_RESET) == 1, "boost not high while RST_N is low")
    # the release synchroniser's two clocks reload the window, which then runs BOOST clocks more
    check("boost_through_release", w.level(w.boost, edge(k_rel + BOOST) + 0.5 * TCLK) == 1,
          "boost not high through the release synchroniser")
    check("boost_keep_first_wait", w.level(w.boost, edge(k_rel + 1 + BOOST) + 0.5 * TCLK) == 0,
          "boost not low in the first wait after the release")
    mid = [w.level(w.boost, edge(k) - 0.5 * WAIT * TCLK) for k in w.decisions(0, edge(k_hold))]
    check("boost_low_mid_wait", bool(mid) and set(mid) == {0}, f"boost mid-wait {mid}")
    ks = w.decisions()
    check("first_decision_after_wait", bool(ks) and ks[0] == first,
          f"first decision at edge {ks[0] if ks else None}, expected {first} (2 release clocks and a wait)")
    codes = check_decisions(w, check, "loop", 0, edge(k_hold))
    last = codes[-4:]
    check("loop_decided", len(codes) == walk, f"{len(codes)} decisions before HOLD, expected {walk}")
    check("settled_within_1_of_balance", len(last) == 4 and max(abs(c - balance) for c in last) <= 1,
          f"codes after the last 4 decisions {last}, balance {balance}")
    # HOLD: no decision from 2 clocks after it rises until its release; the code frozen meanwhile
    held = w.decisions(edge(k_hold + 2), edge(k_unhold))
    check("hold_no_decision", not held, f"decisions at edges {held} under HOLD")
    frozen = {int(w.code(edge(k) + 0.5 * TCLK)) for k in range(k_hold, k_unhold)}
    check("hold_freezes_code", len(frozen) == 1, f"codes {sorted(frozen)} under HOLD")
    nxt = w.decisions(edge(k_unhold), edge(k_bad))
    check("wait_after_hold", bool(nxt) and nxt[0] == k_unhold + 2 + WAIT - 1,
          f"first decision after HOLD at edge {nxt[0] if nxt else None}, expected {k_unhold + 2 + WAIT - 1}")
    check_decisions(w, check, "loop_after_hold", edge(k_unhold), edge(k_bad))
    # vneg_ok low with CLK running: code 0 at once, no decision; back: from code 0 again
    got = int(w.code(quiet(k_bad) + 5e-6))
    check("vneg_ok_forces_0", got == 0, f"code {got} 5 us after vneg_ok fell")
    during = {int(w.code(edge(k) + 0.5 * TCLK)) for k in range(k_bad, k_ok)}
    check("vneg_ok_holds_0", during == {0}, f"codes {sorted(during)} while vneg_ok is low")
    low_ok = {w.level(w.boost, edge(k) + 0.5 * TCLK) for k in range(k_bad, k_ok)}
    check("vneg_ok_boost", low_ok == {1}, f"boost levels {sorted(low_ok, key=str)} while vneg_ok is low")
    bad = w.decisions(quiet(k_bad), quiet(k_ok))
    check("vneg_ok_no_decision", not bad, f"decisions at edges {bad} while vneg_ok is low")
    again = check_decisions(w, check, "loop_after_vneg_ok", quiet(k_ok), t_stop)
    check("vneg_ok_restarts_from_0", again[:1] == [1], f"codes after the release {again}, expected 1 first")


def run_rail(folder, check, name, itest, waits, want):
    k_rel = int(np.ceil(T_RESET / TCLK))
    t_stop = edge(k_rel + 2 + waits * WAIT + 4)
    deck = DECK.format(
        name=name, vdd=VDD, half=VDD / 2, tclk=f"{TCLK:.12g}", gate=gate([(0, t_stop + TCLK)]),
        rst_n=steps([(0, 0), (T_RESET, 1)]), hold="0", tmode="0", ok="1",
        **{f"tc{b}": "0" for b in range(5)}, cosim=COSIM, osdi=OSDI, itest=itest, tstop=t_stop)
    (folder / f"{name}.txt").unlink(missing_ok=True)
    run(folder, name, deck)
    w = Waves(folder / f"{name}.txt")
    codes = check_decisions(w, check, name)
    check(f"{name}_decided", len(codes) == waits, f"{len(codes)} decisions, expected {waits}")
    tail = codes[-4:]
    check(f"saturates_at_{want}", len(tail) == 4 and set(tail) == {want},
          f"codes after the last 4 decisions {tail}")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    for built, sources in SOURCES.items():
        if not built.exists():
            raise SystemExit(f"logic: {built} is missing (make; make model)")
        stale = [s.name for s in sources if s.stat().st_mtime > built.stat().st_mtime]
        if stale:
            raise SystemExit(f"logic: {built.name} is older than {stale} (make; make model)")
    check = Checks()
    balance = run_tester(folder, check)
    run_loop(folder, check, balance)
    run_rail(folder, check, "rail31", 0.0, 31 + 4, 31)
    run_rail(folder, check, "rail0", ITEST_RAIL0, 4, 0)
    for line in check.failed:
        print("FAILED " + line)
    print(f"balance_code = {balance}")
    print(f"checks = {check.made}")
    print(f"failures = {len(check.failed)}")


if __name__ == "__main__":
    main()
