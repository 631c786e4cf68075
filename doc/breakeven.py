"""The break-even table of the datasheet (doc/datasheet.md, "Break-even"): the width of off NMOS in the domain
whose saved leakage power equals the IP's own power.

    python3 doc/breakeven.py RUN --power tt=95.23@"run ci10 ..." --power ss_cold=tt --power ff_hot=112.5@"..."
                             [--power-new CORNER=UW@NOTE ...] [--run-note TEXT] [--write doc/datasheet.md]

RUN is a run folder of the bench domain_leak (`signoff sim signoff/cuewell.toml domain_leak --corner
tt,ss_cold,ff_hot --at temp=25,125 --out RUN`); the script reads the figures that the deck printed into
RUN/spec/domain_leak/CORNER_temp_T/run.log for the three corners at 25 and 125 C, and nothing else: no cache.
A missing run, corner, temperature or figure, or a figure that is not a number, stops it with an error.

P_IP is the power bench's figure, given on the command line with the run that made it, per corner:
CORNER=UW@NOTE, or CORNER=OTHER to use another corner's figure (said so in the table). --power is the design
as it was; --power-new, optional, fills the column of the new design (a corner without it reads "to come").

Per um of W of one off NMOS (gate and source at VSS, body at PW, drain at the corner's VDD), at the corner's
VDD and VNEG:
    saved  = VDD x (I_leak(code 0) - I_leak(code 31))         the break-even width: W_be = P_IP / saved
    well   = abs(VNEG) x I_well(code 31)                      the junctions' current that reverse bias sends
                                                              to VNEG through the p-well's driver
    W_be_net = P_IP / (saved - well), none (the bias costs more than it saves) where saved <= well
I_leak is the whole drain current from VDD (channel and drain junction); code 31 is where the loop settles on
these cards (it rails there). With PW at VSS, as without the IP, the junctions' current costs nothing extra.
"""

import argparse
import math
import pathlib
import re
import sys
import textwrap

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = "domain_leak"
CORNERS = ["tt", "ss_cold", "ff_hot"]
TEMPS = [25, 125]
FLAVOURS = {"s": "nfet_01v8", "l": "nfet_01v8_lvt"}
WIDTHS = {"65": 0.65, "7": 7}
BEGIN = "<!-- breakeven.py: begin -->"
END = "<!-- breakeven.py: end -->"
CELL_OFF_UM = 1.5   # off NMOS per sky130_fd_sc_hd cell in a domain, um (the datasheet states the assumption)


def fail(message):
    raise SystemExit(f"breakeven.py: {message}")


def figures(log):
    """Every `name = value` line of a deck's log, as floats."""
    if not log.is_file():
        fail(f"no log {log}")
    found = {}
    for line in log.read_text().splitlines():
        m = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if m:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                continue
    return found


def needed(flavour, width):
    key = f"{flavour}{width}"
    return [f"ilk_{key}_c0", f"ilk_{key}_c31", f"iwell_{key}_c31"]


def read_run(run):
    """{(corner, temp): figures} of the run folder, every corner at 25 and 125 C, every figure present."""
    run = pathlib.Path(run)
    names = ["vdd_v", "vneg_v", "temp_c"]
    for flavour in FLAVOURS:
        for width in WIDTHS:
            names += needed(flavour, width)
    out = {}
    for corner in CORNERS:
        for temp in TEMPS:
            log = run / "spec" / BENCH / f"{corner}_temp_{float(temp)}" / "run.log"
            found = figures(log)
            missing = [n for n in names if n not in found]
            if missing:
                fail(f"{log}: no figure {', '.join(missing)}")
            bad = [n for n in names if not math.isfinite(found[n])]
            if bad:
                fail(f"{log}: figure {', '.join(bad)} is not a number")
            if abs(found["temp_c"] - temp) > 1e-6:
                fail(f"{log}: temp_c = {found['temp_c']}, not {temp}")
            out[(corner, temp)] = found
    return out


def parse_power(specs, required=True):
    """CORNER=UW@NOTE or CORNER=OTHER items -> {corner: (uW, note)}; every corner when required."""
    given = {}
    for spec in specs:
        m = re.match(r"^(\w+)=([^@]+)(?:@(.*))?$", spec)
        if not m or m.group(1) not in CORNERS:
            fail(f"power '{spec}': CORNER=UW@NOTE or CORNER=OTHER, with CORNER in {', '.join(CORNERS)}")
        given[m.group(1)] = (m.group(2).strip(), (m.group(3) or "").strip())
    out = {}
    for corner, (value, note) in given.items():
        if value in CORNERS:
            if value not in given or given[value][0] in CORNERS:
                fail(f"power {corner}={value}: {value} has no figure of its own")
            uw = float(given[value][0])
            out[corner] = (uw, f"{value}'s figure, none at {corner}")
        else:
            try:
                uw = float(value)
            except ValueError:
                fail(f"power {corner}={value}: not a number")
            if not note:
                fail(f"power {corner}={value}: name the run that made it (CORNER=UW@NOTE)")
            out[corner] = (uw, note)
        if not (uw > 0 and math.isfinite(uw)):
            fail(f"power {corner}: {uw} uW")
    if required:
        missing = [c for c in CORNERS if c not in out]
        if missing:
            fail(f"no power figure for {', '.join(missing)}")
    return out


def breakeven_m(p_uw, vdd, vneg, i0, i31, iwell):
    """(saved W/um, well W/um, W_be m, W_be_net m) for one device at one point; inf where nothing is saved."""
    saved = vdd * (i0 - i31)
    well = abs(vneg) * iwell
    p = p_uw * 1e-6
    w_be = p / saved * 1e-6 if saved > 0 else math.inf
    w_net = p / (saved - well) * 1e-6 if saved > well else math.inf
    return saved, well, w_be, w_net


def rows(run, power, power_new, width):
    out = []
    for flavour in FLAVOURS:
        for corner in CORNERS:
            for temp in TEMPS:
                f = run[(corner, temp)]
                key = f"{flavour}{width}"
                args = (f["vdd_v"], f["vneg_v"], f[f"ilk_{key}_c0"], f[f"ilk_{key}_c31"], f[f"iwell_{key}_c31"])
                saved, well, w_be, w_net = breakeven_m(power[corner][0], *args)
                new = breakeven_m(power_new[corner][0], *args) if corner in power_new else None
                out.append(dict(flavour=flavour, corner=corner, temp=temp, vdd=f["vdd_v"], vneg=f["vneg_v"],
                                saved=saved, well=well, p_uw=power[corner][0], w_be=w_be, w_net=w_net,
                                new=new))
    return out


def sig(x, digits=3):
    if math.isinf(x):
        return "none"
    return f"{x:.{digits}g}" if abs(x) < 10 ** digits else f"{x:,.0f}"


def wrap(text, width=115):
    """A paragraph broken into lines of the datasheet's width (markdown joins them again)."""
    return textwrap.fill(text, width=width, break_long_words=False, break_on_hyphens=False)


def count(n):
    """A count of cells in words: 'about 1.9 million', 'about 120 thousand', 'none' for no finite count."""
    if math.isinf(n):
        return "no number of"
    def two(x):   # two significant figures, never in exponent form
        return f"{x:.2g}" if x < 100 else f"{round(x, 1 - int(math.floor(math.log10(x)))):,.0f}"
    if n >= 0.995e6:
        return f"about {two(n / 1e6)} million"
    if n >= 995:
        return f"about {two(n / 1e3)} thousand"
    return f"about {two(n)}"


def table(rows_, with_new):
    head = ("| NMOS | corner | T (C) | VDD (V) | saved, VDD x dI (pW/um) | to VNEG, abs(VNEG) x I_well (pW/um) "
            "| P_IP (uW) | W_be (m) | W_be net (m) |")
    rule = "|---|---|---|---|---|---|---|---|---|"
    if with_new:
        head += " W_be / W_be net, new design (m) |"
        rule += "---|"
    lines = [head, rule]
    for r in rows_:
        line = (f"| {FLAVOURS[r['flavour']]} | {r['corner']} | {r['temp']} | {r['vdd']:.2f} | {sig(r['saved'] * 1e12)} "
                f"| {sig(r['well'] * 1e12)} | {r['p_uw']:.1f} | {sig(r['w_be'])} | {sig(r['w_net'])} |")
        if with_new:
            line += f" {sig(r['new'][2]) + ' / ' + sig(r['new'][3]) if r['new'] else 'to come'} |"
        lines.append(line)
    return "\n".join(lines)


def find(rows_, flavour, corner, temp):
    for r in rows_:
        if (r["flavour"], r["corner"], r["temp"]) == (flavour, corner, temp):
            return r
    fail(f"no row {flavour} {corner} {temp}")


def section(run, power, power_new, run_note, command):
    hd = rows(run, power, power_new, "65")
    big = rows(run, power, power_new, "7")
    hot = find(hd, "s", "tt", 125)
    cold = find(hd, "s", "tt", 25)
    cells = hot["w_net"] * 1e6 / CELL_OFF_UM
    powers = "; ".join(f"{c}: {power[c][0]:.2f} uW ({power[c][1]})" for c in CORNERS)
    news = "; ".join(f"{c}: {power_new[c][0]:.2f} uW ({power_new[c][1]})" for c in CORNERS if c in power_new)
    generated = (
        f"Generated by doc/breakeven.py from run {run_note} and the power figures named below, by `{command}`, "
        "RUN being the run's folder and NOTE its words above. Edit the script or its inputs, not these lines.")
    if "tt" in power_new:
        # the design as it is leads; the design as it was follows for comparison
        n_hot, n_cold = hot["new"], cold["new"]
        headline = (
            f"**At {power_new['tt'][0]:.2f} uW (the design as it is) the IP pays for its own power only in a domain "
            f"with more than {sig(n_hot[3])} m of off standard-Vt NMOS at tt, 125 C ({sig(n_hot[2])} m counting "
            f"VDD's saving alone), {count(n_hot[3] * 1e6 / CELL_OFF_UM)} sky130_fd_sc_hd cells at {CELL_OFF_UM} um "
            f"of off NMOS each; at 25 C it would need {sig(n_cold[3])} m, "
            f"{count(n_cold[3] * 1e6 / CELL_OFF_UM)} cells. At {power['tt'][0]:.1f} uW (the design as it was) the "
            f"same took {sig(hot['w_net'])} m at 125 C and {sig(cold['w_net'])} m at 25 C.**")
    else:
        headline = (
            f"**At {power['tt'][0]:.1f} uW the IP pays for its own power only in a domain with more than "
            f"{sig(hot['w_net'])} m of off standard-Vt NMOS at tt, 125 C ({sig(hot['w_be'])} m counting VDD's "
            f"saving alone), {count(cells)} sky130_fd_sc_hd cells at {CELL_OFF_UM} um of off NMOS each; at 25 C it "
            f"would need {sig(cold['w_net'])} m, more than any always-on domain holds.**")
    method = (
        "W_be is the width of off NMOS whose saved leakage power equals the IP's power P_IP: W_be = P_IP / (VDD x "
        "(I_leak(code 0) - I_leak(code 31))), I_leak per um the whole drain current of one off NMOS (gate and "
        "source at VSS, body at PW, drain at VDD; channel and drain junction), code 31 being where the loop "
        "settles on these cards. W_be net also charges the bias with the current that the device's drain and "
        "source junctions then send into PW, which the p-well's driver carries to VNEG: W_be net = P_IP / (VDD x "
        "dI - abs(VNEG) x I_well(code 31)); \"none\" where that is not positive (the bias costs more than it "
        "saves). With PW at VSS, as without the IP, that current costs nothing. The domain's own p-well to "
        "deep-n-well junction would add to it and is not counted.")
    devices = (
        "Devices (bench domain_leak, doc/composition.md, \"The logic's off NMOS\"): W = 0.65 um, L = 0.15 um, the "
        "NMOS of sky130_fd_sc_hd's inv_1 and the commonest width in that library, whose cells use nfet_01v8 "
        "(standard Vt) only and no lvt device; junctions 0.29 W and 2 (W + 0.29) (a contacted diffusion, the "
        "sense array's rule). nfet_01v8_lvt is given for domains built of lvt devices. Corners: the process, VDD "
        "and VNEG of tt, ss_cold and ff_hot at 25 and 125 C. The count of cells takes "
        f"{CELL_OFF_UM} um of off NMOS a cell, about half a cell's NMOS width in a mix of small gates and "
        "flip-flops (inv_1 0.65 um of NMOS, nand2_1 1.3, a21oi_1 1.95, dfxtp_1 5.48).")
    powered = (
        f"P_IP, the power bench's figure, the design as it was: {powers}. Each corner's figure is used at both "
        f"temperatures. New design: {news if news else 'the column is filled from its power run (to come)'}.")
    wide = (
        "The same at W = 7 um, the sense array's units and the per-um figures of doc/composition.md (per um the "
        "cards' bin at this width leaks more than at 0.65 um for lvt and less for standard Vt):")
    parts = [generated, headline, method, devices, powered, table(hd, True), wide, table(big, bool(power_new))]
    return "\n".join([BEGIN, "\n\n".join(p if p.startswith("|") else wrap(p) for p in parts), END])


def write(datasheet, text):
    path = pathlib.Path(datasheet)
    old = path.read_text()
    if old.count(BEGIN) != 1 or old.count(END) != 1 or old.index(BEGIN) > old.index(END):
        fail(f"{path}: the markers {BEGIN} and {END} must each appear once, in that order")
    head, rest = old.split(BEGIN)
    _, tail = rest.split(END)
    path.write_text(head + text + tail)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("run", help="run folder of the domain_leak bench at tt, ss_cold and ff_hot, 25 and 125 C")
    ap.add_argument("--run-note", default=None, help="the run's name, command and time for the datasheet")
    ap.add_argument("--power", action="append", default=[], help="CORNER=UW@NOTE or CORNER=OTHER")
    ap.add_argument("--power-new", action="append", default=[], help="CORNER=UW@NOTE, the new design")
    ap.add_argument("--write", default=None, help="the datasheet to write the section into (between markers)")
    args = ap.parse_args(argv)
    run = read_run(args.run)
    power = parse_power(args.power)
    power_new = parse_power(args.power_new, required=False)
    given = list(argv if argv is not None else sys.argv[1:])
    shown = []
    for i, a in enumerate(given):
        if a == args.run:
            a = "RUN"
        elif i > 0 and given[i - 1] == "--run-note":
            a = "NOTE"
        shown.append(a)
    command = "python3 doc/breakeven.py " + " ".join(
        a if re.match(r"^[\w./=,:-]+$", a) else f"'{a}'" for a in shown)
    text = section(run, power, power_new, args.run_note or str(args.run), command)
    if args.write:
        write(args.write, text)
    else:
        print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
