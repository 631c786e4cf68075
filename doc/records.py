"""Records made with the Verilog-A model (model/cuewell.va, build/cuewell.osdi): runs too long for CI, kept
in doc/records/ with the run that made them, failures too. `make records` runs it; the records and their small
PNGs (doc/img/record_*.png) are generated files, committed with this script.

    python3 doc/records.py [tempramp] [trips]       (MODEL_COMMIT=HASH names the model's commit in the records)

tempramp  The closed loop: the search (rtl/search.sv through d_cosim, build/search_cosim.so) around the model,
          while the die temperature tdie (a voltage, as the model takes it) ramps from 25 to 125 C and back,
          then below 25 C, where the bench asserts HOLD (as the microcontroller does). Three runs: itest = 0
          (the IP as built), itest = 0.3 nA sunk from B (benches/monitor.py's test current, bench only),
          which puts the balance inside the range at 25 C, and the itest that puts it at code 15 at 75 C
          (from a sweep of the nominal model), so that it crosses the range during the ramp. The model's own
          balance code against temperature comes from a .dc of the same model (code 0..31 at each
          temperature, 0.5 C apart), and the record sets the loop's code against it, clock by clock: no change
          while HOLD is asserted, and within one code of the balance at the end of each plateau.
trips     The trip code over 200 mismatch samples: the model with sampled parameters (not block mismatch
          runs), vos ~ N(vos0, SIGMA_VOS) and rho ~ rho0 (1 + N(0, SIGMA_RHO)), fixed seed, vos0 and rho0
          the model's defaults. For each sample a
          .dc of the code: trip = first code with the flag high (vos as sampled), balance = first code where
          the mirrored currents balance (the same sample with vos = 0); 32 = none in 0..31. At 25 C with
          itest 0 and 0.3 nA, at 125 C with itest 0 and the itest (from a sweep of the nominal model) that
          puts the balance nearest code 15.

ngspice runs the decks directly (pre_osdi; no kit models: the model is the only circuit), one thread,
in build/records/. Exits non-zero when a run fails or a record misses a figure; the record is then written
with the failure in it.
"""

import datetime
import hashlib
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "records"
RECORDS = ROOT / "doc" / "records"
IMG = ROOT / "doc" / "img"
OSDI = ROOT / "build" / "cuewell.osdi"
COSIM = ROOT / "build" / "search_cosim.so"
VA = ROOT / "model" / "cuewell.va"

VDD = 1.8
TCLK = 1 / 32768
WAIT = 16
T_RESET = 100e-6
ITEST_IN_RANGE = 3e-10        # the trip row's middle third at tt, 25 C (signoff/cuewell.toml, trip_in_range)
SAMPLES = 200
SEED = 20261223
SIGMA_VOS = 2.4e-3            # comparator offset sigma before the auto-zero (doc/design.md, Blocks)
SIGMA_RHO = 0.0279            # mirror ratio sigma at 10 pA a unit, 30 samples of the drawn mirror (ci2)

# tdie schedule (s, C): 25.5 C while the loop walks from reset, up to 125 C, back, then below 25 C (HOLD)
RAMP = [(0.0, 25.5), (20e-3, 25.5), (80e-3, 125.0), (90e-3, 125.0), (150e-3, 25.5), (165e-3, 25.5),
        (175e-3, 10.0), (190e-3, 10.0)]
T_TRACK = 75.0                # the third run's itest puts the nominal balance at code 15 at this temperature

CODE_BITS = "\n".join(
    f"BC{b} c{b} 0 V={VDD}*(floor((v(code)+0.5)/{2 ** b}) - 2*floor((v(code)+0.5)/{2 ** (b + 1)}))"
    for b in range(5))

BALANCE_DECK = """record: the model's balance code against temperature (doc/records.py)
VDD vdd 0 {vdd}
VT tdie 0 25
VCODE code 0 0
{bits}
{instances}
.control
set num_threads=1
pre_osdi {osdi}
dc vcode 0 31 1 vt {tfrom} {tto} {tstep}
wrdata {out} {vectors}
.endc
.end
"""

LOOP_DECK = """record: the search through d_cosim around the model, tdie ramped (doc/records.py)
VDD VDD 0 {vdd}
BCLK CLK 0 V = {vdd}/2*(1 + tanh(20*sin(6.283185307179586*time/{tclk})))
VRST RST_N 0 pwl(0 0 {treset} 0 {treset_on} {vdd})
VTDIE tdie 0 pwl({ramp})
* HOLD: asserted below 25 C, as the microcontroller does (a smooth step 0.1 C wide)
BHOLD HOLD 0 V = {vdd}/2*(1 + tanh((25 - v(tdie))/0.05))
VTM TMODE 0 0
VOK OK 0 {vdd}
VTC TC 0 0
ain [CLK RST_N HOLD TMODE OK TC TC TC TC TC flag] [dclk drst_n dhold dtmode dok dtc4 dtc3 dtc2 dtc1 dtc0 dflag] adc
.model adc adc_bridge in_low={vth} in_high={vth}
asearch [dclk drst_n dhold dtmode dok dtc4 dtc3 dtc2 dtc1 dtc0 dflag] [dboost deq dtflag dc4 dc3 dc2 dc1 dc0] null search
.model search d_cosim simulation="{cosim}"
aout [dboost deq dtflag dc4 dc3 dc2 dc1 dc0] [boost eq TFLAG c4 c3 c2 c1 c0] dac
.model dac dac_bridge out_low=0 out_high={vdd} t_rise=1u t_fall=1u
NM c0 c1 c2 c3 c4 PW flag tdie VDD 0 cw
.model cw cuewell_model itest={itest}
.control
set num_threads=1
pre_osdi {osdi}
save v(c0) v(c1) v(c2) v(c3) v(c4) v(tdie) v(HOLD) v(PW) v(flag)
tran 1u {tstop} 0 2u
linearize v(c0) v(c1) v(c2) v(c3) v(c4) v(tdie) v(HOLD) v(PW) v(flag)
wrdata {out} v(c0) v(c1) v(c2) v(c3) v(c4) v(tdie) v(HOLD) v(PW) v(flag)
.endc
.end
"""


def run(folder, name, deck):
    """One ngspice run in batch mode; returns (ok, log text, wall s, cpu s)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    t0 = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = (folder / f"{name}.log").read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|Fatal)\b|error:|aborted|Timestep too small|failed!|can't find", line, re.I)]
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return (done.returncode == 0 and not bad), text, bad, time.monotonic() - t0, cpu


def table(path, columns):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        raise ValueError(f"{path.name}: expected {2 * columns} columns, found {data.shape}")
    return data[:, 0], data[:, 1::2]


def first_high(flags):
    """First code (row) with the flag high, 32 when none: flags is codes x instances."""
    high = flags > VDD / 2
    return np.where(high.any(axis=0), high.argmax(axis=0), 32)


def model_identity():
    """What names the model compiled: its commit (MODEL_COMMIT, when the caller gives it), the SHA-256 of the
    source, and the whole-line comments of its fit block (model/fit.py --write-defaults names its run there)."""
    text = VA.read_text()
    out = []
    if os.environ.get("MODEL_COMMIT"):
        out.append(f"model/cuewell.va as committed in {os.environ['MODEL_COMMIT']}")
    out.append(f"sha256 of model/cuewell.va: {hashlib.sha256(text.encode()).hexdigest()}")
    block = re.search(r"// fit: begin.*?// fit: end", text, re.S)
    if block:
        out += [line.strip() for line in block.group(0).splitlines() if line.strip().startswith("//")]
    else:
        out.append("no fit block in model/cuewell.va")
    return out


def stamp():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")


def balance_vs_temp(folder, itests, tfrom, tto, tstep):
    """The nominal model's balance code at each temperature, one instance per itest."""
    inst = "\n".join(f"N{i} c0 c1 c2 c3 c4 pw{i} flag{i} tdie vdd 0 cw{i}\n.model cw{i} cuewell_model itest={x:.6g}"
                     for i, x in enumerate(itests))
    vectors = " ".join(f"v(flag{i})" for i in range(len(itests)))
    deck = BALANCE_DECK.format(vdd=VDD, bits=CODE_BITS, instances=inst, osdi=OSDI, tfrom=tfrom, tto=tto,
                               tstep=tstep, out="balance.txt", vectors=vectors)
    ok, text, bad, wall, cpu = run(folder, "balance", deck)
    if not ok:
        raise RuntimeError(f"balance sweep failed: {bad[:3]}")
    _, flags = table(folder / "balance.txt", len(itests))
    temps = np.arange(tfrom, tto + tstep / 2, tstep)
    if flags.shape[0] != 32 * len(temps):
        raise RuntimeError(f"balance sweep: {flags.shape[0]} points, not {32 * len(temps)}")
    flags = flags.reshape(len(temps), 32, len(itests))
    return temps, np.array([first_high(flags[k]) for k in range(len(temps))]), wall, cpu


def record_tempramp():
    folder = BUILD / "tempramp"
    when = stamp()
    lines = ["# Record: the closed loop around the model, tdie ramped 25 -> 125 -> 25 C, HOLD below 25 C", "",
             "Generated by doc/records.py (`make records`); do not edit. Model: model/cuewell.va compiled by OpenVAF "
             "to build/cuewell.osdi; the search: rtl/search.sv through d_cosim (build/search_cosim.so). "
             f"Run {when} UTC, ngspice in batch mode, one thread. Kind: **model** (no transistors).", "",
             "The ramp (1.7 C/ms) is thousands of times faster than a die warms, so that a run stays short; the "
             "loop still moves one code a wait (0.49 ms), so its lag behind the balance is what this record shows "
             "at its worst.", ""]
    lines += ["The model compiled (its commit, checksum and the comment lines of its fit block):", ""]
    lines += [f"    {x}" for x in model_identity()] + [""]
    failures = []
    results = {}
    cases = [("itest 0", 0.0), ("itest 0.3 nA", ITEST_IN_RANGE)]
    try:
        grid = np.logspace(-11, -6, 51)
        _, bt, _, _ = balance_vs_temp(folder / "sweep", grid, T_TRACK, T_TRACK, 1)
        pick = int(np.argmin(np.abs(bt[0] - 15)))
        cases.append((f"itest {grid[pick] * 1e9:.3g} nA", float(grid[pick])))
        lines.append(f"Third run: the itest of a sweep (51 values, 10 pA to 1 uA, nominal model, {T_TRACK:g} C) that "
                     f"puts the balance nearest code 15 at {T_TRACK:g} C: {grid[pick]:.3g} A (balance "
                     f"{int(bt[0][pick])}), so that the balance crosses the range during the ramp.")
        lines.append("")
    except (RuntimeError, ValueError, OSError) as e:
        failures.append(f"itest sweep at {T_TRACK:g} C: {e}")
    try:
        temps, bal, wall, cpu = balance_vs_temp(folder, [x for _, x in cases], 10, 125, 0.5)
        lines += [f"The model's balance code against tdie (a .dc of the code at each temperature; {wall:.1f} s wall, "
                  f"{cpu:.1f} s CPU; 32 = no balance in 0..31):", "",
                  "| tdie (C) | " + " | ".join(f"{t:g}" for t in temps[::20]) + " |",
                  "|---|" + "---|" * len(temps[::20])]
        lines += [f"| {label} | " + " | ".join(str(int(b)) for b in bal[::20, i]) + " |"
                  for i, (label, _) in enumerate(cases)]
        lines.append("")
    except (RuntimeError, ValueError, OSError) as e:
        failures.append(f"balance sweep: {e}")
        temps = bal = None
    t_stop = RAMP[-1][0]
    ramp = " ".join(f"{t:.9g} {v:g}" for t, v in RAMP)
    lines += ["tdie (C) against time (ms): " + ", ".join(f"{t * 1e3:g} ms {v:g} C" for t, v in RAMP) +
              "; HOLD (a bench source) is high while tdie is below 25 C.", ""]
    for col, (label, itest) in enumerate(cases):
        name = f"loop{col}"
        deck = LOOP_DECK.format(vdd=VDD, tclk=f"{TCLK:.12g}", treset=f"{T_RESET:.9g}",
                                treset_on=f"{T_RESET + 10e-9:.9g}", ramp=ramp, vth=VDD / 2, cosim=COSIM, itest=itest,
                                osdi=OSDI, tstop=f"{t_stop:.9g}", out=f"{name}.txt")
        ok, text, bad, wall, cpu = run(folder, name, deck)
        if not ok:
            failures.append(f"{label}: ngspice failed: {bad[:3]} (build/records/tempramp/{name}.log)")
            continue
        try:
            t, v = table(folder / f"{name}.txt", 9)
        except (ValueError, OSError) as e:
            failures.append(f"{label}: {e}")
            continue
        code = (v[:, :5] > VDD / 2) @ (2 ** np.arange(5))
        tdie, hold = v[:, 5], v[:, 6] > VDD / 2
        results[label] = (t, code, tdie, hold, col, wall, cpu)
    lines += ["## Runs", "", "| run | wall (s) | CPU (s) | circuit time (ms) |", "|---|---|---|---|"]
    for label, r in results.items():
        lines.append(f"| {label} | {r[5]:.1f} | {r[6]:.1f} | {t_stop * 1e3:g} |")
    lines.append("")
    # judge: the code after each decision against the model's balance at that moment's temperature
    for label, (t, code, tdie, hold, col, _, _) in results.items():
        lines += [f"## {label}", ""]
        k = np.arange(int(t_stop / TCLK))
        mid = (k + 0.5) * TCLK
        held = np.rint(np.interp(mid, t, code)).astype(int)
        changes = np.nonzero(held[1:] != held[:-1])[0] + 1
        lines.append(f"Code changes: {len(changes)}; codes reached: {held.min()} to {held.max()}; "
                     f"final code {held[-1]}.")
        # HOLD: the code must not change while HOLD is asserted (after a full wait's latency)
        hold_at = np.interp(mid, t, hold.astype(float)) > 0.5
        moved_in_hold = [int(c) for c in changes if hold_at[c] and hold_at[max(c - 2, 0)]]
        lines.append(f"Changes while HOLD was asserted: {len(moved_in_hold)}"
                     + (f" (at clock periods {moved_in_hold[:5]})" if moved_in_hold else "") + ".")
        if moved_in_hold:
            failures.append(f"{label}: the code moved while HOLD was asserted")
        if bal is not None:
            tmid = np.interp(mid, t, tdie)
            target = np.interp(tmid, temps, bal[:, col])
            # the loop's reach: the code after each decision against the balance, once the walk from reset is
            # over (20 ms) and outside HOLD; where the balance is 32, code 31 is the right place
            sel = (mid > 20e-3) & ~hold_at
            want = np.minimum(np.rint(target[sel]), 31)
            err = np.abs(held[sel] - want)
            lag = np.abs(held[sel] - np.minimum(target[sel], 31))
            lines.append(f"Code against the model's balance (31 where the balance is 32), after 20 ms and outside "
                         f"HOLD: largest difference {int(err.max())} codes, median {np.median(err):g}; "
                         f"{np.mean(err <= 1) * 100:.1f} % of clock periods within one code.")
            lines.append("The difference includes the loop's lag: one code a wait (0.49 ms), against a balance "
                         "that moves with the ramp.")
            # settled at the end of each plateau outside HOLD: within one code of the balance (31 for 32)
            for t_end in (RAMP[1][0], RAMP[3][0], RAMP[5][0]):
                i = int(t_end / TCLK) - 1
                b = min(int(np.interp(tmid[i], temps, bal[:, col])), 31)
                verdict = "within one code" if abs(held[i] - b) <= 1 else "MORE THAN ONE CODE AWAY"
                lines.append(f"At {t_end * 1e3:g} ms (end of a plateau, {tmid[i]:.1f} C): code {held[i]}, the "
                             f"model's balance {b}: {verdict}.")
                if abs(held[i] - b) > 1:
                    failures.append(f"{label}: at {t_end * 1e3:g} ms the code {held[i]} is {abs(held[i] - b)} codes "
                                    f"from the balance {b}")
        lines.append("")
    if failures:
        lines += ["## Failures", ""] + [f"- {f}" for f in failures] + [""]
    else:
        lines += ["No failures.", ""]
    if results:
        plot_tempramp(results, temps, bal)
        lines += ["![code and tdie against time](../img/record_tempramp.png)", "",
                  "doc/img/record_tempramp.png: generated by doc/records.py from the runs above.", ""]
    RECORDS.mkdir(parents=True, exist_ok=True)
    (RECORDS / "tempramp.md").write_text("\n".join(lines))
    print("\n".join(lines))
    return not failures


def save_small(fig, name):
    """A small PNG: 100 dpi, reduced to a 64-colour palette where Pillow is there."""
    import matplotlib.pyplot as plt
    IMG.mkdir(parents=True, exist_ok=True)
    fig.savefig(IMG / name, dpi=100)
    plt.close(fig)
    try:
        from PIL import Image
        with Image.open(IMG / name) as im:
            small = im.convert("RGB").quantize(64)
        small.save(IMG / name, optimize=True)
    except ImportError:
        pass


def plot_tempramp(results, temps, bal):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("no matplotlib: doc/img/record_tempramp.png not drawn")
        return
    fig, ax = plt.subplots(figsize=(5.6, 3.2))
    colours = ["tab:red", "tab:blue", "tab:green"]
    for label, (t, code, tdie, hold, col, _, _) in results.items():
        ax.plot(t * 1e3, code, color=colours[col], lw=1, label=f"code, {label}")
        if bal is not None:
            ax.plot(t * 1e3, np.minimum(np.interp(tdie, temps, bal[:, col]), 32), color=colours[col], lw=0.6,
                    ls=":")
    t, _, tdie, hold, _, _, _ = next(iter(results.values()))
    ax2 = ax.twinx()
    ax2.plot(t * 1e3, tdie, color="0.4", lw=0.8, label="tdie")
    ax2.fill_between(t * 1e3, 0, 130, where=hold, color="0.85", lw=0, label="HOLD")
    ax2.set_ylim(0, 130)
    ax2.set_ylabel("tdie (C)", fontsize=8)
    ax.set_zorder(ax2.get_zorder() + 1)
    ax.patch.set_visible(False)
    ax.set_ylim(-0.5, 32.5)
    ax.set_xlabel("time (ms)", fontsize=8)
    ax.set_ylabel("code (dotted: the model's balance)", fontsize=8)
    ax.tick_params(labelsize=7)
    ax2.tick_params(labelsize=7)
    h1, l1 = ax.get_legend_handles_labels()
    h2, l2 = ax2.get_legend_handles_labels()
    fig.legend(h1 + h2, l1 + l2, fontsize=6, loc="lower center", ncol=5, frameon=False, bbox_to_anchor=(0.5, 0.03))
    fig.text(0.005, 0.005, f"generated by doc/records.py, {stamp()} UTC; model", fontsize=5, color="0.5")
    fig.tight_layout(rect=(0, 0.09, 1, 1))
    save_small(fig, "record_tempramp.png")


def trip_runs(folder, tdie, itest, rng_draws):
    """Trip and balance codes of every sample at one temperature and itest, one .dc run."""
    vos, rho_scale = rng_draws
    inst = []
    for i in range(SAMPLES):
        common = f"itest={itest:.6g} rho={RHO0 * rho_scale[i]:.6g}"
        inst.append(f"NT{i} c0 c1 c2 c3 c4 pt{i} ft{i} tdie vdd 0 ct{i}\n.model ct{i} cuewell_model {common} "
                    f"vos={vos[i]:.6g}")
        inst.append(f"NB{i} c0 c1 c2 c3 c4 pb{i} fb{i} tdie vdd 0 cb{i}\n.model cb{i} cuewell_model {common} vos=0")
    deck = f"""record: trip and balance of {SAMPLES} model samples (doc/records.py)
VDD vdd 0 {VDD}
VT tdie 0 {tdie}
VCODE code 0 0
{CODE_BITS}
{chr(10).join(inst)}
.control
set num_threads=1
pre_osdi {OSDI}
dc vcode 0 31 1
wrdata trips.txt {' '.join(f'v(ft{i}) v(fb{i})' for i in range(SAMPLES))}
.endc
.end
"""
    name = f"trips_{tdie:g}C_{itest:.3g}A"
    sub = folder / name
    ok, text, bad, wall, cpu = run(sub, "trips", deck)
    if not ok:
        raise RuntimeError(f"{name}: ngspice failed: {bad[:3]}")
    _, flags = table(sub / "trips.txt", 2 * SAMPLES)
    if flags.shape[0] != 32:
        raise RuntimeError(f"{name}: {flags.shape[0]} codes, not 32")
    return first_high(flags[:, 0::2]), first_high(flags[:, 1::2]), wall, cpu


RHO0 = None


def model_default(name):
    m = re.search(rf"parameter\s+real\s+{name}\s*=\s*([-+0-9.eE]+)", VA.read_text())
    if not m:
        raise SystemExit(f"model/cuewell.va has no default for {name}")
    return float(m.group(1))


def record_trips():
    global RHO0
    RHO0 = model_default("rho")
    vos0 = model_default("vos")
    folder = BUILD / "trips"
    when = stamp()
    rng = np.random.default_rng(SEED)
    draws = (vos0 + rng.normal(0, SIGMA_VOS, SAMPLES), 1 + rng.normal(0, SIGMA_RHO, SAMPLES))
    lines = [f"# Record: trip code against balance over {SAMPLES} mismatch samples of the model", "",
             "Generated by doc/records.py (`make records`); do not edit. "
             f"Run {when} UTC, ngspice in batch mode, one thread. Kind: **model** with sampled parameters "
             "(not block mismatch runs fed into it): the comparator's offset vos ~ N(vos0, "
             f"{SIGMA_VOS * 1e3:g} mV), vos0 = {vos0 * 1e3:.3g} mV the model's default (the sigma is the design's "
             "before the auto-zero, doc/design.md), and the mirror's "
             f"ratio rho ~ {RHO0:g} (1 + N(0, {SIGMA_RHO:g})) (the drawn mirror's sigma at 10 pA a unit, 30 "
             f"samples, run ci2), numpy's default generator, seed {SEED}. The other parameters are the model's "
             "defaults.", "",
             "Per sample, a .dc of the code 0..31: trip = first code with the flag high; balance = first code where "
             "the mirrored currents balance (the same sample with vos = 0); 32 = none in 0..31.", "",
             "The model compiled (its commit, checksum and the comment lines of its fit block):", ""]
    lines += [f"    {x}" for x in model_identity()] + [""]
    failures = []
    cases = [(25.0, 0.0), (25.0, ITEST_IN_RANGE)]
    # at 125 C: the itest that puts the nominal balance nearest code 15
    try:
        grid = np.logspace(-11, -6, 41)
        temps, bal, _, _ = balance_vs_temp(folder, grid, 125, 125, 1)
        pick = int(np.argmin(np.abs(bal[0] - 15)))
        lines.append(f"At 125 C the itest sweep (41 values, 10 pA to 1 uA, nominal model) puts the balance nearest "
                     f"15 at itest = {grid[pick]:.3g} A (balance {int(bal[0][pick])}).")
        lines.append("")
        cases += [(125.0, 0.0), (125.0, float(grid[pick]))]
    except (RuntimeError, ValueError, OSError) as e:
        failures.append(f"itest sweep at 125 C: {e}")
        cases += [(125.0, 0.0)]
    lines += ["| tdie (C) | itest (A) | trip codes (min..max) | balance codes (min..max) | abs(trip - balance): "
              "0 / 1 / >1 codes | largest | wall (s) | CPU (s) | holds by |",
              "|---|---|---|---|---|---|---|---|---|"]
    hist = {}
    for tdie, itest in cases:
        try:
            trip, bal_s, wall, cpu = trip_runs(folder, tdie, itest, draws)
        except (RuntimeError, ValueError, OSError) as e:
            failures.append(f"{tdie:g} C, itest {itest:.3g} A: {e}")
            continue
        d = np.abs(trip - bal_s)
        conv = "the code-32 convention" if np.all((trip == 32) & (bal_s == 32)) else "decisions in range"
        lines.append(f"| {tdie:g} | {itest:.3g} | {trip.min()}..{trip.max()} | {bal_s.min()}..{bal_s.max()} | "
                     f"{np.sum(d == 0)} / {np.sum(d == 1)} / {np.sum(d > 1)} | {d.max()} | {wall:.1f} | {cpu:.1f} | "
                     f"{conv} |")
        if d.max() > 1:
            failures.append(f"{tdie:g} C, itest {itest:.3g} A: {np.sum(d > 1)} samples more than one code from "
                            f"their balance")
        hist[(tdie, itest)] = (trip, bal_s)
    lines.append("")
    if failures:
        lines += ["## Failures", ""] + [f"- {f}" for f in failures] + [""]
    else:
        lines += ["No failures: every sample trips within one code of its balance.", ""]
    if hist:
        plot_trips(hist)
        lines += ["![trip codes of the samples](../img/record_trips.png)", "",
                  "doc/img/record_trips.png: generated by doc/records.py from the runs above.", ""]
    RECORDS.mkdir(parents=True, exist_ok=True)
    (RECORDS / "trips.md").write_text("\n".join(lines))
    print("\n".join(lines))
    return not failures


def plot_trips(hist):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("no matplotlib: doc/img/record_trips.png not drawn")
        return
    fig, ax = plt.subplots(figsize=(5.2, 3.0))
    bins = np.arange(-0.5, 33.5, 1)
    none = [f"{tdie:g} C" for (tdie, itest), (trip, _) in hist.items() if np.all(trip == 32)]
    if none:
        ax.hist(np.full(SAMPLES, 32), bins=bins, histtype="step", lw=1.2, color="0.3",
                label=f"itest 0 at {' and '.join(none)}: no trip (32)")
    for (tdie, itest), (trip, _) in hist.items():
        if np.all(trip == 32):
            continue
        ax.hist(trip, bins=bins, histtype="step", lw=1.2, label=f"{tdie:g} C, itest {itest * 1e9:.3g} nA")
    ax.set_xlabel("trip code (32 = no trip in 0..31)", fontsize=8)
    ax.set_ylabel(f"samples of {SAMPLES}", fontsize=8)
    ax.set_xlim(-0.5, 32.5)
    ax.tick_params(labelsize=7)
    ax.legend(fontsize=6, loc="upper left")
    fig.text(0.005, 0.005, f"generated by doc/records.py, {stamp()} UTC; model with sampled vos and rho",
             fontsize=5, color="0.5")
    fig.tight_layout()
    save_small(fig, "record_trips.png")


def main():
    names = sys.argv[1:] or ["tempramp", "trips"]
    for need in (VA, OSDI, COSIM):
        if not need.exists():
            raise SystemExit(f"{need.relative_to(ROOT)} is missing (make model; make)")
    ok = True
    for n in names:
        if n not in ("tempramp", "trips"):
            raise SystemExit(f"unknown record {n}")
        t0 = time.monotonic()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        ok &= record_tempramp() if n == "tempramp" else record_trips()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        print(f"record {n}: {time.monotonic() - t0:.1f} s wall, {cpu:.1f} s CPU of ngspice")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
