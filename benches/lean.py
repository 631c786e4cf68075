"""lean: where the in-range loop's decision stands against the comparator's static trip (design data, no row).

The loop toggles between trip - 1 and trip when the decision at a code c reads the same flag as a .dc of the core
with A free. This bench measures, at a few codes c, the decision's threshold as a value of the mirrored current
difference inet(c) = I(P1) - I(N1) (A held at V(B), the in-range bench's balance sweep), in fractions of one
code's step of inet, inet(c) - inet(c - 1). A threshold of -0.2 says that the decision at c reads "down" while
inet(c) is above -0.2 of a step: a balance that lies within 0.2 of a step above the boundary between c - 1 and
c is then decided as if it lay below it, and the loop toggles a code low (it leans low by up to 0.2 of a code).

  1. balance   .dc, A held at V(B), codes c - 1 and c, test current itest from SNSB at two values: itest_bal(c),
               where inet(c) = 0, and one code's step of inet there
  2. static    .dc at itest_bal(c), code c: the auto-zero's point (EQ high, A = B + the OTA's offset), then A
               held at B + v, v swept over that point +-1.5 mV: the comparator's static trip v_trip (the flag
               at VDD/2) and inet's slope in v. The static threshold is the inet(c) at which inet with A at
               B + v_trip is zero (A free then settles at the trip). Checked with A free: the flag is low at
               0.25 of a step below it and high at 0.25 above it
  3. dynamic   transients of the core at code c as the search makes them: the operating point at the code
               before (EQ high), the step at 10 us (the bits' edges 1 us, as the search's bridge), EQ high for one
               clock from the step, then A integrates; V(A) - V(B) where the synchroniser's first flop takes
               the flag, 14 clocks after the step (13 after EQ falls), against v_trip. Two test currents, 0.15
               of a step either side of itest_bal(c), give V(A) - V(B) at the sample against inet(c), and the
               threshold where it meets v_trip. Cases:
                 up      entered from c - 1 (as the loop enters the upper code of its toggle)
                 down    entered from c + 1
                 az      no code step: the auto-zero alone
                 kb0     entered from c - 1, bcomp's caps removed (scaled by 0)
                 kb2     entered from c - 1, bcomp's caps doubled
                 a0      entered from c - 1, A held at V(B) while EQ is high (the auto-zero's offset removed:
                         A starts at B, by an ideal conductance to a copy of B that takes nothing from B)
                 nb, nbd entered from c - 1 and c + 1 with BOOST held low (the buffer's keep bias throughout; with
                         the low-power buffer PW then takes most of the wait to land its step)
                 eq2, eq2d  entered from c - 1 and c + 1 with EQ high for two clocks (BOOST ends inside it)
                 bh, bhd  entered from c - 1 and c + 1 with BOOST high from the step to past the sample
                 and the sequences of CASE (walk, tog_up, tog_down, hold, tog_hold), sampled at their last wait
               BOOST is high for the clock after each step that moves the code, as the search drives it. For each
               case, what makes up the sample: B's kick by the step (B at the end of EQ less B before the step),
               A - B's jump at EQ's release, B's move over the window, PW's move at the release and over the
               window
  4. tail      the sense array alone, A and B held, PW stepped by one code up and down: the charge that the
               stacks draw from B (twice, as P1 mirrors it) less what the singles draw from A beyond their rest,
               from the release to the sample, as a share of one step over that time
Printed, for each code c (suffix _c): step_pa (one code's step of inet), vaz_mv (A - B at the auto-zero's point),
vtrip_mv (the static trip), static (the static threshold), free_lo and free_hi (the flag with A free 0.25 step
either side of it), and for each case: thr_CASE (the threshold), kick_CASE_mv, jump_CASE_mv, bdrift_CASE_mv; and
thr_up - static, thr_down - static (lean_up, lean_down). Thresholds in fractions of a step.
Row parameters (or SIGNOFF_CODES and SIGNOFF_CASES in the environment, since a string is no .param): codes (one
code or a list joined by +, else 8, 15 and 22), cases (a list joined by +, else up to a0), kb (bcomp's scale for
every case, 1 when not set), cb (farads added from B to VSS), ca (farads added from A to ground in the
transients), cmid (farads from each stack's middle node to VSS), mcomp (the stacks' middle nodes joined, with
binary-weighted caps of mcomp farads a unit from the level-shifted code bits to them), cy (the side, um, of the
buffer's XCY, 4.75 as drawn, 0: none), cmp (the comparator's schematic, or a file, in place of its extraction).
Exits non-zero when a simulation fails.
"""

import os
import pathlib
import re

import numpy as np

from monitor import ENVIRONMENT, TCLK, run, table, with_root, ROOT

CODES = (8, 15, 22)
CASES = ("up", "down", "az", "kb0", "kb2", "a0")     # the default; CASE below has more
T0 = 10e-6                 # the code's step and EQ's rise (EQ already high at the operating point)
EDGE = 1e-6                # the search's output bridge (ip/cuewell.sp)
SAMPLE = 14                # clocks from the decision to the synchroniser's first flop (rtl/search.sv)
DI = 0.15                  # the two test currents of a transient case: +-0.15 of a step about itest_bal
FREE = 0.25                # the A-free check: the flag 0.25 of a step either side of the static threshold (nearer,
                           # A sits near its trip and the .dc point falls back to a transient operating point)

# the test current from a node (VIT in pA), so that .dc sweeps it
TEST = "BTEST SNSB 0 I = v(itc)*1e-12*(1 - exp(-max(v(SNSB), 0)/0.1)) + 1e-12*v(SNSB)"

DC_DECK = """lean: .dc of the core (benches/lean.py)
{cells}
{core}
{env}
.param kb={kb}
VIT itc 0 0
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
* A held at V(B) + v(VOFF) when RHOLD is 1 ohm (1e15 ohm: open): i(EHOLD) = I(P1) - I(N1)
EHOLD hold 0 SNSB 0 1
VOFF hold2 hold 0
RHOLD hold2 SNSA 1e15
.control
save i(EHOLD) v(SNSA) v(SNSB) v(FLAG) v(PW)
* every point of the core ends in gmin stepping: go there at once (benches/inrange.py); a point that it misses
* falls back to a transient operating point of 1 s
option noopiter gminfactor=100
optran 0 1 1 1m 1 0
{control}
.endc
.end
"""

TRAN_DECK = """lean: steps of the code and waits of the core (benches/lean.py)
{cells}
{core}
{env}
.param kb={kb}
{test}
VTMODE TMODE 0 0
VEQ EQ 0 {eq}
VBOOST BOOST 0 {boost}
{bits}
xcore VDD 0 VNEG VREFN IBIAS PW ATEST SNSA SNSB C0 C1 C2 C3 C4 FLAG TMODE OK EQ BOOST cuewell_core
{extra}
.control
save v(SNSA) v(SNSB) v(FLAG) v(PW)
option noopiter gminfactor=100
optran 0 1 1 1m 1 0
tran 1u {tstop} 0 10u
wrdata {name}.txt v(SNSA) v(SNSB) v(FLAG) v(PW)
.endc
.end
"""

# The sense array alone, A and B held where the core holds them at code c, PW stepped by 20 mV as the buffer steps
# it (a 2 us edge): the currents that the singles and the stacks draw after the step, beyond their values at rest
TAIL_DECK = """lean: the sense array's currents after a step of PW (benches/lean.py)
{cells}
{env_vdd}
VA SNSA 0 {va}
VB SNSB 0 {vb}
* PW = VPW + VSTEP: pw1 + dpw at the operating point, pw1 after the step; at rest (the .dc) VSTEP keeps its
* first value, so VPW is set to pw1 - dpw there
VPW PW pwx {pw1}
VSTEP pwx 0 pwl(0 {dpw} {t0} {dpw} {t1} 0)
xsense SNSA SNSB PW 0 VDD{xbits} sense_array
{bits}
.control
save i(VA) i(VB)
tran 1u {tstop} 0 10u
wrdata {name}.txt i(VA) i(VB)
dc VPW {pw_rest} {pw_rest} 1
wrdata {name}_rest.txt i(VA) i(VB)
.endc
.end
"""

# case: (the operating point's code and the code of each wait after it, relative to c, the last wait sampled (at
# c); bcomp's scale on the row's kb; A held at B while EQ is high; BOOST for the clock after each step; EQ's clocks)
CASE = {
    "up": ((-1, 0), 1, False, True, 1),          # entered from c - 1, as the upper code of a toggle
    "down": ((+1, 0), 1, False, True, 1),        # entered from c + 1
    "az": ((0, 0), 1, False, True, 1),           # no step: the auto-zero alone
    "kb0": ((-1, 0), 0, False, True, 1),         # entered from c - 1, bcomp's caps removed
    "kb2": ((-1, 0), 2, False, True, 1),         # entered from c - 1, bcomp's caps doubled
    "a0": ((-1, 0), 1, True, True, 1),           # entered from c - 1, A held at B while EQ is high
    "nb": ((-1, 0), 1, False, False, 1),         # entered from c - 1, BOOST held low (the buffer's keep bias)
    "nbd": ((+1, 0), 1, False, False, 1),        # entered from c + 1, BOOST held low
    "eq2": ((-1, 0), 1, False, True, 2),         # entered from c - 1, EQ high for two clocks (BOOST ends inside)
    "eq2d": ((+1, 0), 1, False, True, 2),        # entered from c + 1, EQ high for two clocks
    "bh": ((-1, 0), 1, False, "wait", 1),        # entered from c - 1, BOOST held high past the sample (no end of a
    "bhd": ((+1, 0), 1, False, "wait", 1),       # boost in the window), and from c + 1
    # sequences, sampled at their last wait (at c): the walk up (five steps up); toggling c - 1 / c and c / c + 1
    # (the fifth wait); entered from c - 1 then one wait with no step; toggling c - 1 / c with each code held
    # two waits
    "walk": ((-5, -4, -3, -2, -1, 0), 1, False, True, 1),
    "tog_up": ((-1, 0, -1, 0, -1, 0), 1, False, True, 1),
    "tog_down": ((+1, 0, +1, 0, +1, 0), 1, False, True, 1),
    "hold": ((-1, 0, 0), 1, False, True, 1),
    "tog_hold": ((-1, 0, 0, -1, -1, 0, 0), 1, False, True, 1),
}
# the ideal auto-zero of case a0: 0.1 S from A to ground, driven by A - B, while EQ is high (nothing from B)
A0 = "BAZ SNSA 0 I = 0.1*(v(SNSA) - v(SNSB))*max(v(EQ), 0)/{vdd}"
WAIT_T = 16 * TCLK
MCOMP = float(os.environ.get("SIGNOFF_MCOMP", "0"))      # study parameter mcomp (cells_with_kb)


def env_list(name, default, kind=int):
    value = os.environ.get(f"SIGNOFF_{name.upper()}", os.environ.get(f"SIGNOFF_{name}"))
    if value is None:
        return default
    # "+" joins the values where a comma would make signoff's --at run each value on its own
    return tuple(kind(float(x)) if kind is int else x.strip() for x in re.split(r"[,+]", str(value)) if x.strip())


def join_mids(text, mcomp):
    """The netlist with the stacks' middle nodes joined into one (MIDS) and binary-weighted caps from the
    level-shifted code bits to it (ports MD0..MD4 added to sense_array), as bcomp does for B: a step of the code
    lifts MIDS by the charge that PW's step takes through the middle diffusions' junctions (mcomp farads a unit;
    the study of a mend at the cause, doc/attempts/lean.md, attempt 7)."""
    a = text.find(".subckt sense_array ")
    b = text.find(".ends", a)
    mids = set()
    for line in text[a:b].splitlines():
        f = line.split()
        if f and f[0].upper().startswith("X") and len(f) > 4 and "B" in (f[1], f[3]):
            mids.add(f[3] if f[1] == "B" else f[1])
    if len(mids) != 30:
        raise SystemExit(f"found {len(mids)} of the 30 stacks' middle nodes")
    body = text[a:b]
    head_end = body.index("\n")
    body = body[:head_end] + " MD0 MD1 MD2 MD3 MD4" + body[head_end:]
    body = re.sub(r"(?<![\w.])(" + "|".join(map(re.escape, sorted(mids))) + r")(?![\w.])", "MIDS", body)
    body += "".join(f"CMC{k} MD{k} MIDS {mcomp * 2 ** k:.6g}\n" for k in range(5))
    return text[:a] + body + text[b:]


def core_with_mids(core):
    """The core's text with the sense array's bit ports (join_mids) wired to the level-shifted bits d0..d4."""
    core, n = re.subn(r"(?m)^(xsense SNSA SNSB PW VSS VDD) sense_array", r"\1 d0 d1 d2 d3 d4 sense_array", core)
    if n != 1:
        raise SystemExit("no xsense line in the core for mcomp")
    return core


def cells_with_kb(folder):
    """The cells' netlist with bcomp's caps scaled by the global .param kb (a scratch copy in the run folder)."""
    text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    new, n = re.subn(r"\{(\d+)\*cu\}", r"{\1*cu*kb}", text)
    if n != 5:
        raise SystemExit(f"lean: found {n} of bcomp's 5 caps in the netlist")
    cmp = os.environ.get("SIGNOFF_CMP", "")
    if cmp:
        # the comparator from a schematic in place of the drawn cell's extraction: cmp = schematic (ip/comparator.sp)
        # or a file of the project (a study of a change to the comparator before it is drawn)
        a = new.find(".subckt comparator ")
        b = new.find(".ends", a)
        if a < 0 or b < 0:
            raise SystemExit("lean: no comparator subcircuit in the netlist")
        b = new.index("\n", b) + 1
        path = ROOT / "ip" / "comparator.sp" if cmp == "schematic" else pathlib.Path(cmp)
        new = new[:a] + with_root(path if path.is_absolute() else ROOT / path) + new[b:]
    cb = float(os.environ.get("SIGNOFF_CB", "0"))
    if cb:
        new, n = re.subn(r"(\.subckt bcomp [^\n]*\n)", rf"\1CXB B VSS {cb:.6g}\n", new)
        if n != 1:
            raise SystemExit("lean: no bcomp subcircuit to add cb to")
    cmid = float(os.environ.get("SIGNOFF_CMID", "0"))
    if cmid:
        # a capacitor from each stack's middle node (the device at B's other end) to VSS: the study of the middle
        # node's coupling to PW against its coupling to VSS
        a = new.find(".subckt sense_array ")
        b = new.find(".ends", a)
        mids = []
        for line in new[a:b].splitlines():
            f = line.split()
            if f and f[0].upper().startswith("X") and len(f) > 4 and "B" in (f[1], f[3]):
                mids.append(f[3] if f[1] == "B" else f[1])
        if len(mids) != 30:
            raise SystemExit(f"lean: found {len(mids)} of the 30 stacks' middle nodes")
        caps = "".join(f"CMID{k} {m} VSS {cmid:.6g}\n" for k, m in enumerate(mids))
        new = new[:b] + caps + new[b:]
    cy = os.environ.get("SIGNOFF_CY")
    if cy is not None:
        # the buffer's XCY (o1a to BST, 4.75 um square, about 48 fF) drawn cy um square, none at 0: the study of what
        # the buffer does to PW at the end of a boost
        line = re.compile(r"(?m)^(X\S+ o1a BST sky130_fd_pr__cap_mim_m3_1) l=4\.75 w=4\.75$")
        side = float(cy)
        new, n = line.subn((rf"\1 l={side:g} w={side:g}" if side else r"* \1 (removed: study parameter cy = 0)"), new)
        if n != 1:
            raise SystemExit(f"lean: found {n} XCY lines in the buffer's netlist")
    if MCOMP:
        new = join_mids(new, MCOMP)
    path = folder / "cells_kb.spice"
    path.write_text(new)
    return f".include {os.environ['SIGNOFF_HEADER']}\n.include {path}\n"


def dc(folder, name, core, cells, kb, control, columns):
    deck = DC_DECK.format(cells=cells, core=core, env=ENVIRONMENT, kb=kb, test=TEST, control=control)
    out = folder / f"{name}.txt"
    out.unlink(missing_ok=True)
    run(folder, name, deck)
    return table(out, columns)


def schedule(codes, vdd, boost_on=True, eqn=1):
    """The code bits, EQ and BOOST as the search makes them: the operating point at codes[0] with EQ high, then
    each wait w (from T0 + w WAIT) starts with the step to codes[w + 1], EQ high for one clock, and BOOST high
    for that clock when the code moves."""
    pts = [[(0.0, vdd * ((codes[0] >> b) & 1))] for b in range(5)]
    eq = [(0.0, vdd)]
    boost = [(0.0, 0.0)]
    for w, code in enumerate(codes[1:]):
        t = T0 + w * WAIT_T
        for b in range(5):
            v0, v1 = pts[b][-1][1], vdd * ((code >> b) & 1)
            pts[b] += [(t, v0), (t + EDGE, v1)]
        if w:
            eq += [(t, 0.0), (t + EDGE, vdd)]
        eq += [(t + eqn * TCLK, vdd), (t + eqn * TCLK + EDGE, 0.0)]
        if boost_on == "wait" and code != codes[w]:
            # BOOST held through the whole wait (study cases bh, bhd: no end of a boost before the sample)
            boost += [(t, 0.0), (t + EDGE, vdd), (t + (SAMPLE + 1) * TCLK, vdd), (t + (SAMPLE + 1) * TCLK + EDGE, 0.0)]
        elif boost_on and code != codes[w]:
            # BOOST: the buffer's full bias for the clock after a decision that moves the code (rtl/search.sv)
            boost += [(t, 0.0), (t + EDGE, vdd), (t + TCLK, vdd), (t + TCLK + EDGE, 0.0)]
    text = lambda p: "pwl(" + " ".join(f"{t:.9g} {v:g}" for t, v in p) + ")"
    return "\n".join(f"VC{b} C{b} 0 {text(pts[b])}" for b in range(5)), text(eq), text(boost)


def extra_a(vdd, a0):
    """What the transient adds at A: the ideal auto-zero of case a0, and a capacitor ca (farads, study parameter ca:
    the weight of A's integration against B's)."""
    text = A0.format(vdd=vdd) if a0 else ""
    ca = float(os.environ.get("SIGNOFF_CA", "0"))
    return text + (f"\nCXA SNSA 0 {ca:.6g}" if ca else "")


def transient(folder, name, core, cells, kb, codes, itest, vdd, a0, boost_on=True, eqn=1):
    """Waits at codes[1:] after the operating point at codes[0]: for each wait, A - B 1 us before its step, at
    EQ's end, after EQ's release and at the sample (SAMPLE clocks after its step); B at those times; the flag at
    the sample."""
    bits_text, eq_text, boost_text = schedule(codes, vdd, boost_on, eqn)
    n = len(codes) - 1
    t_end = T0 + (n - 1) * WAIT_T + SAMPLE * TCLK
    deck = TRAN_DECK.format(cells=cells, core=core, env=ENVIRONMENT, kb=kb,
                            test=f"BTEST SNSB 0 I = {itest:.6g}*(1 - exp(-max(v(SNSB), 0)/0.1)) + 1e-12*v(SNSB)",
                            eq=eq_text, boost=boost_text, bits=bits_text, extra=extra_a(vdd, a0),
                            tstop=f"{t_end + 5e-6:.9g}", name=name)
    (folder / f"{name}.txt").unlink(missing_ok=True)
    run(folder, name, deck)
    t, v = table(folder / f"{name}.txt", 4)
    waits = []
    for w in range(n):
        tw = T0 + w * WAIT_T
        at = {"before": tw - 1e-6, "eq": tw + eqn * TCLK - 1e-6, "release": tw + eqn * TCLK + EDGE + 4e-6,
              "sample": tw + SAMPLE * TCLK}
        a = {k: float(np.interp(x, t, v[:, 0])) for k, x in at.items()}
        b = {k: float(np.interp(x, t, v[:, 1])) for k, x in at.items()}
        pw = {k: 1e3 * float(np.interp(x, t, v[:, 3])) for k, x in at.items()}
        waits.append({"amb": {k: 1e3 * (a[k] - b[k]) for k in at}, "b": {k: 1e3 * b[k] for k in at}, "pw": pw,
                      "flag": int(np.interp(at["sample"], t, v[:, 2]) > vdd / 2)})
    return waits


def tail(folder, name, cells, va, vb, pw1, dpw, vdd, codes=None):
    """The sense array alone: charges (fC) that the singles (A) and the stacks (B) draw between EQ's release and
    the sample, beyond their currents at rest at pw1, after PW steps from pw1 + dpw to pw1."""
    t1 = T0 + TCLK + EDGE + 4e-6
    ts = T0 + SAMPLE * TCLK
    xbits, bits = "", ""
    if MCOMP:
        # the bits on VNEG..VDD step with PW (codes: before, after), as the level shifters drive them
        found = re.search(r"^\.param vneg\s*=\s*(\S+)", pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text(), re.M)
        if not found:
            raise SystemExit("lean: no .param vneg in the header")
        vneg = float(found.group(1))
        lv = lambda code, k: vdd if (code >> k) & 1 else vneg
        xbits = " MD0 MD1 MD2 MD3 MD4"
        bits = "\n".join(f"VMD{k} MD{k} 0 pwl(0 {lv(codes[0], k)} {T0:.9g} {lv(codes[0], k)} {T0 + EDGE:.9g} "
                         f"{lv(codes[1], k)})" for k in range(5))
    deck = TAIL_DECK.format(cells=cells, env_vdd=f"VDD VDD 0 {vdd}", va=f"{va:.6g}", vb=f"{vb:.6g}",
                            pw1=f"{pw1:.6g}", dpw=f"{dpw:.6g}", pw_rest=f"{pw1 - dpw:.6g}", t0=f"{T0:.9g}", t1=f"{T0 + 2e-6:.9g}",
                            tstop=f"{ts + 5e-6:.9g}", name=name, xbits=xbits, bits=bits)
    for f in (f"{name}.txt", f"{name}_rest.txt"):
        (folder / f).unlink(missing_ok=True)
    run(folder, name, deck)
    t, v = table(folder / f"{name}.txt", 2)
    _, rest = table(folder / f"{name}_rest.txt", 2)
    grid = np.linspace(t1, ts, 2001)
    # what each side sinks (a source's current is taken into its + node: the array sinking from A reads negative)
    q = [-np.trapezoid(np.interp(grid, t, v[:, k]) - rest[0, k], grid) * 1e15 for k in (0, 1)]
    return q[0], q[1], ts - t1


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    codes = env_list("codes", CODES)
    cases = env_list("cases", CASES, kind=str)
    kb_row = float(os.environ.get("SIGNOFF_KB", "1"))
    if any(c < 1 or c > 30 for c in codes) or any(x not in CASE for x in cases):
        raise SystemExit(f"lean: codes {codes} must lie in 1..30 and cases {cases} among {CASES}")
    core = with_root(ROOT / "ip" / "cuewell_core.sp")
    cells = cells_with_kb(folder)
    if MCOMP:
        core = core_with_mids(core)
    print(f"kb = {kb_row:g}")
    print(f"cb_pf = {float(os.environ.get('SIGNOFF_CB', '0')) * 1e12:g}")
    print(f"ca_pf = {float(os.environ.get('SIGNOFF_CA', '0')) * 1e12:g}")
    print(f"cmid_ff = {float(os.environ.get('SIGNOFF_CMID', '0')) * 1e15:g}")
    print(f"mcomp_ff = {MCOMP * 1e15:g}")
    print(f"cy_um = {os.environ.get('SIGNOFF_CY', '4.75')}")

    for c in codes:
        # 1. the balance: inet at codes c - 1 and c with no test current, then at two test currents
        ctl = f"alter RHOLD = 1\ndc VCODE {c - 1} {c} 1\nwrdata cal{c}.txt i(EHOLD) v(PW)"
        _, v = dc(folder, f"cal{c}", core, cells, kb_row, ctl, 2)
        i0 = v[:, 0] * 1e12                                   # pA, codes c - 1 and c
        pw = v[:, 1]                                          # PW at codes c - 1 and c
        if i0[0] >= 0 or i0[1] >= 0:
            raise SystemExit(f"lean: the core balances by itself near code {c} ({i0} pA)")
        guess = -i0[1] / 2                                    # P1 mirrors twice what the test current adds at B
        half = (i0[1] - i0[0]) / 4                            # half a step, in itest (pA)
        lo, hi = guess - half, guess + half
        ctl = (f"alter RHOLD = 1\ndc VIT {lo:.6g} {hi:.6g} {0.999 * (hi - lo):.6g} VCODE {c - 1} {c} 1\n"
               f"wrdata bal{c}.txt i(EHOLD)")
        sweep, v = dc(folder, f"bal{c}", core, cells, kb_row, ctl, 1)
        if len(v) != 4:
            raise SystemExit(f"lean: bal{c} has {len(v)} points, not 4")
        inet = v[:, 0].reshape(2, 2) * 1e12                  # [code c - 1, c][itest lo, hi]
        lo, hi = sweep[0], sweep[1]
        slope = (inet[1, 1] - inet[1, 0]) / (hi - lo)        # d inet(c) / d itest
        itest_bal = lo - inet[1, 0] / slope
        step = float(np.interp(itest_bal, [lo, hi], inet[1] - inet[0]))
        print(f"itest_bal_{c} = {itest_bal:.5g}")
        print(f"step_pa_{c} = {step:.5g}")

        # 2. static: the auto-zero's point, the comparator's trip with A held at B + v, and inet's slope in v
        ctl = (f"alter VIT dc = {itest_bal:.6g}\nalter VEQ dc = {vdd}\ndc VCODE {c} {c} 1\n"
               f"wrdata az{c}.txt v(SNSA) v(SNSB)")
        _, v = dc(folder, f"az{c}", core, cells, kb_row, ctl, 2)
        va, vb = v[0, 0], v[0, 1]
        vaz = 1e3 * (v[0, 0] - v[0, 1])
        print(f"vaz_mv_{c} = {vaz:.4f}")
        ctl = (f"alter VIT dc = {itest_bal:.6g}\nalter VCODE dc = {c}\nalter RHOLD = 1\n"
               f"dc VOFF {(vaz - 1.5) * 1e-3:.6g} {(vaz + 1.5) * 1e-3:.6g} 5e-5\n"
               f"wrdata trip{c}.txt i(EHOLD) v(FLAG)")
        voff, v = dc(folder, f"trip{c}", core, cells, kb_row, ctl, 2)
        up = np.nonzero(v[:, 1] > vdd / 2)[0]
        if not len(up) or up[0] == 0 or np.any(v[up[0]:, 1] <= vdd / 2):
            raise SystemExit(f"lean: the flag does not cross VDD/2 once over the auto-zero's point +-1.5 mV at {c}")
        k = up[0]
        vtrip = 1e3 * float(np.interp(vdd / 2, v[k - 1:k + 1, 1], voff[k - 1:k + 1]))
        i_at_trip = 1e12 * float(np.interp(vtrip * 1e-3, voff, v[:, 0]))   # inet(c) with A at B + v_trip
        # the static threshold: the inet(c) (A at B) at which inet with A at B + v_trip is zero
        static_pa = -i_at_trip
        static = static_pa / step
        print(f"vtrip_mv_{c} = {vtrip:.4f}")
        print(f"static_{c} = {static:.4f}")
        # checked with A free (gmin 1e-15 S, as benches/inrange.py's flag sweep): low below, high above
        i_lo = itest_bal + (static_pa - FREE * step) / slope
        i_hi = itest_bal + (static_pa + FREE * step) / slope
        ctl = (f"alter VCODE dc = {c}\noption gmin=1e-15\ndc VIT {i_lo:.6g} {i_hi:.6g} {0.999 * (i_hi - i_lo):.6g}\n"
               f"wrdata free{c}.txt v(FLAG)")
        _, v = dc(folder, f"free{c}", core, cells, kb_row, ctl, 1)
        print(f"free_lo_{c} = {int(v[0, 0] > vdd / 2)}")
        print(f"free_hi_{c} = {int(v[-1, 0] > vdd / 2)}")

        # 3. dynamic: two test currents either side of itest_bal for each case; x = inet(c) / step at each
        i_pts = (itest_bal - DI * step / slope, itest_bal + DI * step / slope)
        x = (-DI, DI)
        for case in cases:
            rel, kb_case, a0, boost_on, eqn = CASE[case]
            runs = [transient(folder, f"tr{c}_{case}_{j}", core, cells, kb_row * kb_case, [c + r for r in rel],
                              i * 1e-12, vdd, a0, boost_on, eqn)[-1] for j, i in enumerate(i_pts)]
            s = [r["amb"]["sample"] for r in runs]
            thr = x[0] + (vtrip - s[0]) * (x[1] - x[0]) / (s[1] - s[0])
            r = runs[0]
            print(f"thr_{case}_{c} = {thr:.4f}")
            print(f"lean_{case}_{c} = {thr - static:.4f}")
            print(f"gain_mv_{case}_{c} = {(s[1] - s[0]) / (x[1] - x[0]):.4f}")
            print(f"eq_{case}_mv_{c} = {r['amb']['eq'] - vtrip:.4f}")
            print(f"jump_{case}_mv_{c} = {r['amb']['release'] - r['amb']['eq']:.4f}")
            print(f"window_{case}_mv_{c} = {(s[0] + s[1]) / 2 - r['amb']['release']:.4f}")
            print(f"kick_{case}_mv_{c} = {r['b']['eq'] - r['b']['before']:.4f}")
            print(f"bdrift_{case}_mv_{c} = {r['b']['sample'] - r['b']['release']:.4f}")
            print(f"pw_jump_{case}_mv_{c} = {r['pw']['release'] - r['pw']['eq']:.4f}")
            print(f"pw_window_{case}_mv_{c} = {r['pw']['sample'] - r['pw']['release']:.4f}")
            print(f"flag_lo_{case}_{c} = {runs[0]['flag']}")
            print(f"flag_hi_{case}_{c} = {runs[1]['flag']}")

        # 4. the sense array's own charge after a step up (from c - 1) and down (from c + 1), A and B held: what
        # the stacks draw from B beyond their rest, mirrored twice into A, less what the singles draw from A, as a
        # share of one code's step over the same time (negative: the decision at c leans to "down")
        dpw = float(pw[0] - pw[1])
        for tag, sign in (("up", 1), ("down", -1)):
            qa, qb, tw = tail(folder, f"tail{c}_{tag}", cells, va, vb, float(pw[1]), sign * dpw, vdd,
                              (c - sign, c))
            print(f"tail_a_fc_{tag}_{c} = {qa:.4f}")
            print(f"tail_b_fc_{tag}_{c} = {qb:.4f}")
            print(f"tail_{tag}_{c} = {-(2 * qb - qa) * 1e-15 / (step * 1e-12 * tw):.4f}")


if __name__ == "__main__":
    main()
