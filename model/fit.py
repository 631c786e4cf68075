"""fit: the parameters of model/cuewell.va from block simulations at one corner (doc/design.md, "The model").

Each block is simulated alone, as signoff gives it ($SIGNOFF_HEADER, $SIGNOFF_NETLIST: the drawn cells
extracted, the others from ip/), at the corner's process and supply:

  sense_array  .dc of PW over the 32 codes' voltages, A and B held at two drain voltages, at 25 and 125 C
               (and at the bench's temperature if it is neither): I(A), I(B)
  mirror       .dc of the current sunk from B over decades, A held at V(B): I(A) and V(B), same temperatures
  comparator   .dc of INP through INN (hysteresis off): offset; a slow triangle with HEN high: hysteresis
  dac          .dc over the 32 codes, through the five lshifts: the taps
  buffer       follower into 200 pF, fed by the bias block: .dc of the input over the taps in keep (offset),
               then in boost .ac (closed-loop -3 dB, the unity-gain bandwidth of a one-pole loop) and a 0.62 V
               step each way (slew: the largest |dV/dt|)

The fit, all least squares in numpy/scipy:
  arrays       both temperatures at once, ln I against the model's own equations (arrays_model); the
               junction's activation energies are held near the card's law (EAJ_PRIOR, EAK_PRIOR) where
               the data leave them free (the junction part of the singles at 25 C is 1/800 of the total)
  mirror       I(A) = rho I(B) + i0 at each temperature (relative errors); V(B) = VDD - Vsg(I), the
               EKV diode, at each temperature; their temperature laws through the two temperatures
  the rest     at the bench's temperature, read as they are

Use: python3 model/fit.py [--write-defaults] in a signoff command bench (SIGNOFF_* set), or through
benches/model.py, which also runs the model against the transistors; both leave fit.json in the run folder.
--write-defaults writes the fitted values as the defaults of model/cuewell.va (between its "fit" marks);
python3 model/fit.py --defaults-from RUN/fit.json does the same from a bench's run. Exits non-zero when a
simulation fails.
"""

import json
import math
import os
import pathlib
import re
import sys

import numpy as np
from scipy.optimize import least_squares

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "benches"))
from monitor import run, table  # noqa: E402  (one ngspice run; wrdata as columns)
VA = HERE / "cuewell.va"

K_EV = 8.617333262e-5          # Boltzmann's constant, eV/K
T0 = 298.15                    # 25 C, the reference of every temperature law
VDREF = 1.2                    # drain voltage of is1 and s0 (the model's vdref)
M1, M2 = 78, 30                # singles and stacks (ip/sense_array.sp)
CODES = np.arange(32)
PW = -0.02 * CODES             # the codes' ideal p-well voltages
EAJ_PRIOR = (0.98, 0.1)        # singles' junction: the card's law from 25 to 125 C (doc/composition.md), eV
EAK_PRIOR = (0.0, 0.1)         # stack's junction over the single's: nearly the same law, eV
FIT_TEMPS = (25.0, 125.0)

# ---------------------------------------------------------------- the model's equations (as in cuewell.va)


def thermal_voltage(temp_c):
    return K_EV * (temp_c + 273.15)


def arrhenius(ea, temp_c):
    """exp(Ea/k (1/T0 - 1/T)): a part's growth from 25 C to temp_c."""
    return np.exp(ea / K_EV * (1 / T0 - 1 / (temp_c + 273.15)))


def body(vpw, phi):
    """sqrt(phi - Vpw) - sqrt(phi): the body effect's bend (PW below 0 raises the threshold)."""
    return np.sqrt(phi - np.minimum(vpw, 0.5 * phi)) - np.sqrt(phi)


def array_model(p, n, vpw, vd, temp_c):
    """Whole-array current of array n (1: the singles at A, 2: the stacks at B, no test current) at PW = vpw,
    the drains at vd, temp_c: subthreshold plus junction, as in cuewell.va. p holds the model's parameters by
    their names there. Returns (total, subthreshold part)."""
    dt = temp_c + 273.15 - T0
    vt = thermal_voltage(temp_c)
    g = p[f"g{n}"] + p[f"dg{n}"] * dt
    phi = p[f"phi{n}"] + p[f"dphi{n}"] * dt
    lam = p[f"lam{n}"] + p[f"dlam{n}"] * dt
    lamb = p[f"lamb{n}"] + p[f"dlamb{n}"] * dt
    bj = p[f"bj{n}"] + p[f"dbj{n}"] * dt
    isub = (p[f"is{n}"] * arrhenius(p[f"eas{n}"], temp_c) * np.exp(-g * body(vpw, phi) / vt)
            * np.exp((lam + lamb * vpw) * (vd - VDREF)))
    ij = p[f"ij{n}"] * arrhenius(p[f"eaj{n}"], temp_c) * np.exp(bj * vpw)
    return isub + ij, isub


def stack_factors(p, vpw, vd, temp_c):
    """s (one single's subthreshold current over one stack's) and k (one stack's junction current over one
    single's), both drains at vd."""
    ia, sa = array_model(p, 1, vpw, vd, temp_c)
    ib, sb = array_model(p, 2, vpw, vd, temp_c)
    return (sa / M1) / (sb / M2), ((ib - sb) / M2) / ((ia - sa) / M1)


def vsg_ekv(i, vtp, npf, isp, temp_c):
    """The mirror's diode: Vsg = vtp + 2 n Vt ln(exp(sqrt(I/isp)) - 1) (EKV, weak to strong inversion)."""
    u = np.sqrt(np.asarray(i) / isp)
    return vtp + 2 * npf * thermal_voltage(temp_c) * np.log(np.expm1(np.minimum(u, 80)) + 1e-30)


def first_high(flags, vdd):
    """Trip code: the first code whose flag is above vdd/2; 32 when none is."""
    up = np.nonzero(np.asarray(flags) > vdd / 2)[0]
    return int(up[0]) if len(up) else 32


def crossing(x, y, level, rising=True):
    """x where y first crosses level (linear interpolation); None when it never does."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    d = y - level
    idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0) if rising else (d[:-1] > 0) & (d[1:] <= 0))[0]
    if not len(idx):
        return None
    i = idx[0]
    return float(x[i] + (x[i + 1] - x[i]) * (level - y[i]) / (y[i + 1] - y[i]))


def max_slope(t, v, t0, t1):
    """Largest |dV/dt| between t0 and t1 (the slew), from a waveform on any time grid."""
    grid = np.arange(t0, t1, 20e-9)
    vg = np.interp(grid, t, v)
    return float(np.max(np.abs(np.diff(vg))) / 20e-9)


def bandwidth_3db(f, mag):
    """First frequency where |H| falls 3 dB below its low-frequency value."""
    db = 20 * np.log10(np.abs(mag))
    f3 = crossing(f, db - db[0], -3.0103, rising=False)
    if f3 is None:
        raise ValueError("the response never falls 3 dB")
    return f3


def fit_line_ratio(ib, ia):
    """rho, i0 of I(A) = rho I(B) + i0 by least squares on relative errors."""
    ib, ia = np.asarray(ib, float), np.asarray(ia, float)
    a = np.column_stack([ib / ia, 1 / ia])
    (rho, i0), *_ = np.linalg.lstsq(a, np.ones_like(ia), rcond=None)
    return float(rho), float(i0)


def fit_vsg(i, vsg, temp_c):
    """vtp, np, isp of the EKV diode from V(source) - V(gate) against the current."""
    def res(x):
        return vsg_ekv(i, x[0], x[1], np.exp(x[2]), temp_c) - vsg
    x = least_squares(res, [0.5, 1.3, np.log(1e-7)], bounds=([-1, 0.8, np.log(1e-12)], [2, 3, np.log(1e-3)])).x
    return float(x[0]), float(x[1]), float(np.exp(x[2]))


ARRAY_KEYS = ["is", "eas", "g", "dg", "phi", "dphi", "lam", "dlam", "lamb", "dlamb", "ij", "eaj", "bj", "dbj"]
LOG_KEYS = {"is", "ij"}
START = {"is": 1e-9, "eas": 0.45, "g": 0.2, "dg": 0.0, "phi": 0.5, "dphi": 0.0, "lam": 1.0, "dlam": 0.0,
         "lamb": 0.0, "dlamb": 0.0, "ij": 1e-12, "eaj": 0.98, "bj": 0.0, "dbj": 0.0}
BOUNDS = {"is": (1e-16, 1e-3), "eas": (-0.5, 2.0), "g": (0.0, 3.0), "dg": (-0.01, 0.01), "phi": (0.05, 3.0),
          "dphi": (-0.01, 0.01), "lam": (-5.0, 20.0), "dlam": (-0.1, 0.1), "lamb": (-20.0, 20.0),
          "dlamb": (-0.2, 0.2), "ij": (1e-22, 1e-5), "eaj": (0.0, 2.0), "bj": (-5.0, 5.0), "dbj": (-0.05, 0.05)}


def _named(x, n):
    return {f"{k}{n}": (math.exp(v) if k in LOG_KEYS else float(v)) for k, v in zip(ARRAY_KEYS, x)}


def fit_array(data, n):
    """Array n's parameters (n = 1: singles, 2: stacks) from data: a list of (temp_c, vd, vpw[], i[]) sweeps at
    two temperatures and several drain voltages. Least squares on ln I, with a soft prior on the junction's
    activation energy (EAJ_PRIOR), which the data leave free where the junction part is small. Returns the
    parameters and the largest |ln(model/simulation)|."""
    for _, _, _, i in data:
        if np.any(np.asarray(i) <= 0):
            raise ValueError("a sense current is not positive")

    def res(x):
        p = _named(x, n)
        out = [np.log(array_model(p, n, np.asarray(vpw), vd, t)[0] / i) for t, vd, vpw, i in data]
        out.append([0.05 * (p[f"eaj{n}"] - EAJ_PRIOR[0]) / EAJ_PRIOR[1]])
        return np.concatenate(out)

    lo = np.array([math.log(BOUNDS[k][0]) if k in LOG_KEYS else BOUNDS[k][0] for k in ARRAY_KEYS])
    hi = np.array([math.log(BOUNDS[k][1]) if k in LOG_KEYS else BOUNDS[k][1] for k in ARRAY_KEYS])
    t25 = min(data, key=lambda d: (abs(d[0] - 25), abs(d[1] - VDREF)))
    i25 = float(t25[3][0])
    best = None
    # starts: the data's own scale at 25 C, a few junction shares and body-effect potentials
    for jshare in (1e-3, 1e-2, 1e-1):
        for phi in (0.3, 0.9):
            p0 = dict(START, phi=phi)
            p0["is"], p0["ij"] = i25 * (1 - jshare), i25 * jshare
            x0 = np.array([math.log(p0[k]) if k in LOG_KEYS else p0[k] for k in ARRAY_KEYS])
            r = least_squares(res, np.clip(x0, lo + 1e-9, hi - 1e-9), bounds=(lo, hi), x_scale="jac", max_nfev=3000)
            if best is None or r.cost < best.cost:
                best = r
    p = _named(best.x, n)
    err = max(float(np.max(np.abs(np.log(array_model(p, n, np.asarray(vpw), vd, t)[0] / i)))) for t, vd, vpw, i in data)
    return p, err


def temperature_law(t1, v1, t2, v2):
    """Value at 25 C and slope per kelvin of a straight line through (t1, v1) and (t2, v2)."""
    slope = (v2 - v1) / (t2 - t1)
    return v1 + slope * (25.0 - t1), slope


def arrhenius_law(t1, v1, t2, v2):
    """Value at 25 C and activation energy (eV) of v = v25 exp(Ea/k (1/T0 - 1/T)) through two points of one
    sign; a zero or a change of sign gives Ea = 0 and the value nearer 25 C."""
    if v1 * v2 <= 0:
        return (v1 if abs(t1 - 25) <= abs(t2 - 25) else v2), 0.0
    ea = math.log(v2 / v1) / ((1 / (t1 + 273.15) - 1 / (t2 + 273.15)) / K_EV)
    return float(v1 / arrhenius(ea, t1)), float(ea)


def write_defaults(params, note, path=VA):
    """Write params as the defaults of cuewell.va's parameters, between its fit marks, with a note line."""
    text = path.read_text()
    begin = text.index("    // fit: begin")
    end = text.index("    // fit: end")
    block = text[begin:end]
    for name, value in params.items():
        block, n = re.subn(rf"(parameter real {name} = )[^;]+;", rf"\g<1>{value:.6g};", block)
        if n != 1:
            raise ValueError(f"cuewell.va has no single parameter {name} between its fit marks")
    block = re.sub(r"    // fit: begin[^\n]*\n(    //  [^\n]*\n)?",
                   f"    // fit: begin (defaults written by model/fit.py from the fit of\n    //  {note})\n", block)
    lines = []
    for line in block.split("\n"):
        m = re.match(r"^(    parameter real [^;]+;)\s+(//.*)$", line)
        lines.append(m.group(1).ljust(50) + m.group(2) if m else line)
    path.write_text(text[:begin] + "\n".join(lines) + text[end:])


# ---------------------------------------------------------------- simulations of the blocks


def header_at(folder, temp_c):
    """$SIGNOFF_HEADER with its temperature set to temp_c, as a file in folder."""
    text = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    text, n = re.subn(r"^\.temp\s+\S+", f".temp {temp_c:g}", text, flags=re.M)
    if n != 1:
        raise SystemExit("fit: the header has no single .temp line")
    path = pathlib.Path(folder) / f"header_{temp_c:g}.spice"
    path.write_text(text)
    return path


def cells():
    return f".include {os.environ['SIGNOFF_NETLIST']}\n"


def sim_sense_mirror(folder, temp_c, vdd):
    """Sense array at two drain voltages and the mirror's sweep, at temp_c. Returns the array sweeps (for
    fit_arrays) and the mirror's (I(B), I(A), V(B))."""
    tag = f"{temp_c:g}"
    vds = (vdd - 0.95, vdd - 0.7, vdd - 0.45)   # around where the mirror's diode holds B (0.67 to 1.53 V)
    deck = f"""fit: sense array and mirror at {tag} C (model/fit.py)
.include {header_at(folder, temp_c)}
{cells()}
vdd VDD 0 {vdd}
* sense array: PW swept, A and B held at vd with ammeters
vpw PW 0 0
vd dd 0 {vds[0]}
va dd A 0
vb dd B 0
xs A B PW 0 VDD sense_array
* mirror: 10^v(lg) A sunk from B, A held at V(B)
vlg lg 0 -13
bib mb 0 i=pow(10, v(lg))
xm VDD ma mb mirror
ehold ah 0 mb 0 1
vam ah ma 0
.control
option noopiter gminfactor=100
save i(va) i(vb) i(vam) v(mb)
dc vpw 0 -0.62 -0.02
wrdata sense1_{tag}.txt i(va) i(vb)
alter vd dc = {vds[1]}
dc vpw 0 -0.62 -0.02
wrdata sense2_{tag}.txt i(va) i(vb)
alter vd dc = {vds[2]}
dc vpw 0 -0.62 -0.02
wrdata sense3_{tag}.txt i(va) i(vb)
dc vlg -13 -5.5 0.125
let ia = -i(vam)
let vbm = v(mb)
wrdata mirror_{tag}.txt ia vbm
.endc
.end
"""
    run(folder, f"fit_sense_{tag}", deck)
    sweeps = []
    for j, vd in enumerate(vds):
        name = f"sense{j + 1}_{tag}.txt"
        vpw, cur = table(pathlib.Path(folder) / name, 2)
        if len(vpw) != 32:
            raise SystemExit(f"fit: {name} has {len(vpw)} points, not 32")
        sweeps.append((temp_c, vd, vpw, cur[:, 0], cur[:, 1]))
    lg, m = table(pathlib.Path(folder) / f"mirror_{tag}.txt", 2)
    return sweeps, (10 ** lg, m[:, 0], m[:, 1])


def sim_rest(folder, temp_c, vdd, vneg):
    """Comparator, DAC and buffer at temp_c. Returns a dict of their measured figures."""
    tag = f"{temp_c:g}"
    hdr = header_at(folder, temp_c)
    vcm = vdd - 0.6
    out = {}
    # comparator: .dc with hysteresis off (the loop's state), then a triangle with HEN high (tester mode)
    deck = f"""fit: comparator at {tag} C (model/fit.py)
.include {hdr}
{cells()}
vdd VDD 0 {vdd}
ibias VDD ib 0.25u
veq eq 0 0
vhen hen 0 0
vinn inn 0 {vcm}
vinp inp 0 dc {vcm} pwl(0 {vcm - 0.02} 0.1m {vcm - 0.02} 0.6m {vcm + 0.02} 1.1m {vcm - 0.02})
xc VDD 0 inp inn ib eq hen out comparator
.control
save v(out) v(inp)
dc vinp {vcm - 0.02} {vcm + 0.02} 0.0002
wrdata cmp_dc.txt v(out)
alter vhen dc = {vdd}
tran 1u 1.1m 0 1u
wrdata cmp_tran.txt v(out) v(inp)
.endc
.end
"""
    run(folder, "fit_comparator", deck)
    vin, vo = table(pathlib.Path(folder) / "cmp_dc.txt", 1)
    x = crossing(vin, vo[:, 0], vdd / 2)
    if x is None:
        raise SystemExit("fit: the comparator's .dc never trips")
    out["vos"] = x - vcm
    t, w = table(pathlib.Path(folder) / "cmp_tran.txt", 2)
    t_up = crossing(t, w[:, 0], vdd / 2, rising=True)
    t_dn = crossing(t, w[:, 0], vdd / 2, rising=False)
    if t_up is None or t_dn is None:
        raise SystemExit("fit: the comparator's triangle does not trip both ways")
    out["hys"] = float(np.interp(t_up, t, w[:, 1]) - np.interp(t_dn, t, w[:, 1]))

    env = f"""vdd VDD 0 {vdd}
vnegs vnegs 0 {vneg}
rvneg vnegs VNEG 100
vrefns vrefns 0 -0.62
rvrefn vrefns VREFN 1k"""
    bits = "\n".join(f"bc{k} c{k} 0 v={vdd}*(floor((v(code)+0.5)/{2**k}) - 2*floor((v(code)+0.5)/{2**(k+1)}))"
                     for k in range(5))
    shifts = "\n".join(f"xls{k} VDD 0 VNEG c{k} d{k} d{k}b lshift" for k in range(5))
    deck = f"""fit: dac at {tag} C, through the lshifts (model/fit.py)
.include {hdr}
{cells()}
{env}
vcode code 0 0
{bits}
{shifts}
xdac VDD 0 VNEG VREFN d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b vdac dac
.control
option noopiter gminfactor=100
save v(vdac)
dc vcode 0 31 1
wrdata dac.txt v(vdac)
.endc
.end
"""
    run(folder, "fit_dac", deck)
    codes, taps = table(pathlib.Path(folder) / "dac.txt", 1)
    if len(codes) != 32:
        raise SystemExit(f"fit: the DAC's sweep has {len(codes)} points, not 32")
    out["taps"] = taps[:, 0].tolist()

    deck = f"""fit: buffer at {tag} C, follower into 200 pF, fed by the bias block (model/fit.py)
.include {hdr}
{cells()}
{env}
iibias VDD ibias 1u
ribias VDD ibias 10meg
vok ok 0 {vdd}
vboost boost 0 {vdd}
xbias VDD 0 VNEG ibias ok boost ibc ibb ibr bias
* the buffer's state, as the level shifter gives it (VNEG..VDD): keep for the offset (where PW rests and is judged),
* boost for the bandwidth and the slew (a step of the code lands in its boost clock)
vbs bst 0 dc {vneg}
vbsb bstb 0 dc {vdd}
* the comparator's IB pin: an NMOS diode, as the comparator holds it (benches/pm.sp)
xmcd ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vin in1 0 dc 0 ac 1
vstep inp in1 pwl(0 0 2u 0 2.01u -0.62 32u -0.62 32.01u 0)
xbuf VDD VNEG ibb inp pw pw VNEG bst bstb ibr buffer
cpw pw 0 200p
.control
option noopiter gminfactor=100
save v(pw) v(inp)
dc vin 0 -0.62 -0.02
let offs = v(pw) - v(inp)
wrdata buf_dc.txt offs
alter vbs dc = {vdd}
alter vbsb dc = {vneg}
alter vin dc = -0.31
ac dec 50 100 100meg
wrdata buf_ac.txt mag(v(pw))
alter vin dc = 0
tran 20n 62u 0 50n
wrdata buf_tran.txt v(pw)
.endc
.end
"""
    run(folder, "fit_buffer", deck)
    _, offs = table(pathlib.Path(folder) / "buf_dc.txt", 1)
    out["vosb"] = float(np.mean(offs[:, 0]))
    out["vosb_spread"] = float(np.ptp(offs[:, 0]))
    f, mag = table(pathlib.Path(folder) / "buf_ac.txt", 1)
    out["fu"] = bandwidth_3db(f, mag[:, 0])
    t, v = table(pathlib.Path(folder) / "buf_tran.txt", 1)
    out["srn"] = max_slope(t, v[:, 0], 2e-6, 30e-6)
    out["srp"] = max_slope(t, v[:, 0], 32e-6, 60e-6)
    return out


def fit_mirror(ib, ia, vb, vdd, temp_c, span):
    """rho, i0 and the diode's vtp, np, isp at one temperature, over the currents that the mirror carries in
    the bench (span: least and greatest current at B)."""
    use = (ib >= span[0]) & (ib <= span[1])
    if use.sum() < 4:
        raise SystemExit(f"fit: the mirror's sweep has {use.sum()} points in {span}")
    rho, i0 = fit_line_ratio(ib[use], ia[use])
    vtp, npf, isp = fit_vsg(ib[use], vdd - vb[use], temp_c)
    return dict(rho=rho, i0=i0, vtp=vtp, np=npf, isp=isp), use


def at_temp(p, name, temp_c):
    """A linear temperature law's value at temp_c."""
    return p[name] + p["d" + name] * (temp_c - 25.0)


def fit_all(folder, temp_c, vdd, vneg):
    """Every block simulation and fit for a bench at temp_c. Returns (params for cuewell.va, report)."""
    temps = sorted(set(FIT_TEMPS) | {float(temp_c)})
    sweeps, mirrors = [], {}
    for t in temps:
        sw, m = sim_sense_mirror(folder, t, vdd)
        sweeps += sw
        mirrors[t] = m
    fitted = [s for s in sweeps if s[0] in FIT_TEMPS]
    p1, err1 = fit_array([(t, vd, vpw, ia) for t, vd, vpw, ia, ib in fitted], 1)
    p2, err2 = fit_array([(t, vd, vpw, ib) for t, vd, vpw, ia, ib in fitted], 2)
    p = dict(p1, **p2)
    # the mirror at each fit temperature, over the currents that B carries there: the stacks' least current
    # / 3 up to the singles' greatest (a test current moves B's up to half the singles')
    mir, span = {}, {}
    for t in temps:
        ia_all = np.concatenate([s[3] for s in sweeps if s[0] == t])
        ib_all = np.concatenate([s[4] for s in sweeps if s[0] == t])
        span[t] = (float(ib_all.min()) / 3, float(ia_all.max()))
        mir[t], _ = fit_mirror(*mirrors[t], vdd, t, span[t])
    (ta, tb) = FIT_TEMPS
    p["rho"], p["drho"] = temperature_law(ta, mir[ta]["rho"], tb, mir[tb]["rho"])
    p["i0"], p["eai0"] = arrhenius_law(ta, mir[ta]["i0"], tb, mir[tb]["i0"])
    p["vtp"], p["dvtp"] = temperature_law(ta, mir[ta]["vtp"], tb, mir[tb]["vtp"])
    p["np"], p["dnp"] = temperature_law(ta, mir[ta]["np"], tb, mir[tb]["np"])
    lnisp, p["disp"] = temperature_law(ta, math.log(mir[ta]["isp"]), tb, math.log(mir[tb]["isp"]))
    p["isp"] = math.exp(lnisp)
    rest = sim_rest(folder, temp_c, vdd, vneg)
    p["vos"], p["hys"] = rest["vos"], rest["hys"]
    for c, v in enumerate(rest["taps"]):
        p[f"tap{c}"] = v
    p["vosb"], p["fu"], p["srp"], p["srn"] = rest["vosb"], rest["fu"], rest["srp"], rest["srn"]
    # the fits' errors at the bench's temperature (the arrays' and the mirror's are fitted at 25 and 125 C)
    ib, ia, vb = mirrors[float(temp_c)]
    use = (ib >= span[float(temp_c)][0]) & (ib <= span[float(temp_c)][1])
    rho_t = at_temp(p, "rho", temp_c)
    i0_t = p["i0"] * arrhenius(p["eai0"], temp_c)
    vsg = vsg_ekv(ib[use], at_temp(p, "vtp", temp_c), at_temp(p, "np", temp_c),
                  p["isp"] * math.exp(p["disp"] * (temp_c - 25)), temp_c)
    ea = eb = 0.0
    for t, vd, vpw, ia_, ib_ in sweeps:
        if t == temp_c:
            ea = max(ea, float(np.max(np.abs(np.log(array_model(p, 1, np.asarray(vpw), vd, t)[0] / ia_)))))
            eb = max(eb, float(np.max(np.abs(np.log(array_model(p, 2, np.asarray(vpw), vd, t)[0] / ib_)))))
    s_, k_ = stack_factors(p, PW, vdd - 0.6, temp_c)
    report = dict(
        sense_fit_err_pct_singles=100 * (math.exp(ea) - 1), sense_fit_err_pct_stacks=100 * (math.exp(eb) - 1),
        mirror_fit_err_pct=100 * float(np.max(np.abs((rho_t * ib[use] + i0_t) / ia[use] - 1))),
        vb_fit_err_mv=1000 * float(np.max(np.abs(vsg - (vdd - vb[use])))),
        stack_factor_min=float(s_.min()), stack_factor_max=float(s_.max()), k_min=float(k_.min()),
        k_max=float(k_.max()), vosb_spread_mv=1000 * rest["vosb_spread"],
        dac_step_mv=1000 * float(np.polyfit(CODES, rest["taps"], 1)[0]))
    return p, report


def save_fit(folder, params, report, temp_c):
    """fit.json in the run folder: the parameters, the fit's figures and a note naming the run."""
    import time
    note = (f"{os.environ.get('SIGNOFF_CORNER', '?')}, {temp_c:g} C (arrays and mirror at 25 and 125 C), bench model, "
            f"run of {time.strftime('%Y-%m-%d %H:%M', time.gmtime())} UTC")
    (pathlib.Path(folder) / "fit.json").write_text(json.dumps(dict(params=params, report=report, note=note), indent=1))


def main():
    if "--defaults-from" in sys.argv:
        # the defaults of cuewell.va from a bench's fit.json (benches/model.py writes one in its run folder)
        src = pathlib.Path(sys.argv[sys.argv.index("--defaults-from") + 1])
        saved = json.loads(src.read_text())
        write_defaults(saved["params"], saved["note"])
        return
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vneg = float(os.environ.get("SIGNOFF_VNEG", "-1.0"))
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    params, report = fit_all(folder, temp_c, vdd, vneg)
    save_fit(folder, params, report, temp_c)
    for k, v in params.items():
        print(f"# fit {k} = {v:.6g}")
    for k, v in report.items():
        print(f"{k} = {v:.6g}")
    if "--write-defaults" in sys.argv:
        write_defaults(params, json.loads((folder / "fit.json").read_text())["note"])


if __name__ == "__main__":
    main()
