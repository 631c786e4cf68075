"""The datasheet's plots (doc/datasheet.md): runs the benches it needs through `signoff sim` and draws small
PNGs into doc/img/. Not part of CI: `make plots` runs it, and its PNGs are committed with it.

    python3 doc/plots.py            run every bench below that has no finished run in build/plots/, then plot
    python3 doc/plots.py --rerun    run them all again first
    python3 doc/plots.py --plot     plot from the runs in build/plots/ only

Runs (each `signoff sim signoff/cuewell.toml BENCH ... -j 2 --out build/plots/NAME`, two ngspice runs at once
at most, one thread each):
  composition  tt, ss_cold, ff_hot at 25 and 125 C: the sense units' currents per code (schematic devices of
               the kit, no layout: the bench instantiates the units itself)
  pm           tt, ss_cold, ff_hot at each corner's temperature, p-well load 50, 100, 200, 300 and 500 pF
  settle       tt, ss_cold, ff_hot, 200 pF: V(PW) through code 0 -> 31 -> 0 (whole core, extracted cells)
  dacbuf       tt, 30 mismatch samples (fixed seeds), and the nominal run apart (--samples 0): V(PW) + 20 mV x
               code per code
  inrange      tt, 25 C, balance levels 1, 2 and 3: the loop's code against time (whole IP, extracted cells)
Each run's command, start, wall and CPU seconds go to build/plots/runs.json, and the plots name the run in a
corner of the figure. Exits non-zero when a run fails or a figure is missing from a run's log.
"""

import argparse
import datetime
import json
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker
except ImportError:
    plt = None

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "plots"
IMG = ROOT / "doc" / "img"
CONFIG = "signoff/cuewell.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
CLOADS = ["5e-11", "1e-10", "2e-10", "3e-10", "5e-10"]

RUNS = {
    "composition": ["composition", "--corner", ",".join(CORNERS), "--at", "temp=25,125"],
    "pm": ["pm", "--corner", ",".join(CORNERS), "--at", "cload=" + ",".join(CLOADS)],
    "settle": ["settle", "--corner", ",".join(CORNERS), "--at", "cload=2e-10"],
    "dacbuf": ["dacbuf", "--corner", "tt", "--samples", "30"],
    "dacbuf_nominal": ["dacbuf", "--corner", "tt", "--samples", "0"],
    "inrange": ["inrange", "--corner", "tt", "--at", "temp=25", "--at", "level=1,2,3"],
}
M1, M2 = 78, 30          # singles and stacks of ip/sense_array.sp
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def run_all(names, rerun, jobs):
    BUILD.mkdir(parents=True, exist_ok=True)
    record_path = BUILD / "runs.json"
    record = json.loads(record_path.read_text()) if record_path.exists() else {}
    for name in names:
        if not rerun and record.get(name, {}).get("status") == 0:
            continue
        command = ["signoff", "sim", CONFIG, *RUNS[name], "-j", jobs, "--out", str(BUILD / name)]
        start = datetime.datetime.now(datetime.timezone.utc)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        t0 = time.monotonic()
        with open(BUILD / f"{name}.out", "w") as out:
            done = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        record[name] = {
            "command": " ".join(command[:3] + RUNS[name] + ["-j", jobs, "--out", f"build/plots/{name}"]),
            "start_utc": start.strftime("%Y-%m-%d %H:%M"),
            "wall_s": round(time.monotonic() - t0, 1),
            "cpu_s": round(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime, 1),
            "status": done.returncode,
        }
        record_path.write_text(json.dumps(record, indent=1) + "\n")
        print(f"{name}: exit {done.returncode}, {record[name]['wall_s']} s wall, {record[name]['cpu_s']} s CPU")
        if done.returncode:
            raise SystemExit(f"{name}: signoff sim failed, see build/plots/{name}.out")
    return record


def runs_of(name, bench=None):
    """The run folders of one run (build/plots/NAME) of a bench: {folder name: path}."""
    folders = sorted((BUILD / name / "spec" / (bench or name)).glob("*"))
    if not folders:
        raise SystemExit(f"{name}: no run folders under build/plots/{name}")
    return {f.name: f for f in folders}


def figures(folder, names):
    """Figures printed as 'name = number' in a run's log; a missing one fails."""
    # a deck's printout is run.log, a command bench's command.log
    logs = [folder / n for n in ("run.log", "command.log") if (folder / n).exists()]
    text = logs[0].read_text(errors="replace") if logs else ""
    out = {}
    for n in names:
        found = re.findall(rf"^\s*{re.escape(n)}\s*=\s*{NUMBER}\s*$", text, re.M)
        if not found:
            raise SystemExit(f"{folder}: no figure {n} in run.log")
        out[n] = float(found[-1])
    return out


def stamp(ax, record, name, kind):
    r = record.get(name, {})
    ax.figure.text(0.995, 0.005, f"signoff sim {name}, {r.get('start_utc', '?')} UTC; {kind}", ha="right",
                   va="bottom", fontsize=5, color="0.4")


def save(fig, name):
    """Write a small PNG: 100 dpi, and reduced to a 64-colour palette where Pillow is there."""
    IMG.mkdir(parents=True, exist_ok=True)
    fig.text(0.005, 0.005, "generated by doc/plots.py", fontsize=5, color="0.4")
    fig.savefig(IMG / name, dpi=100)
    plt.close(fig)
    try:
        from PIL import Image
        with Image.open(IMG / name) as im:
            small = im.convert("RGB").quantize(64)
        small.save(IMG / name, optimize=True)
    except ImportError:
        pass
    print(f"doc/img/{name}: {(IMG / name).stat().st_size // 1024} kB")


def plot_leakage(record):
    folders = runs_of("composition")
    fig, axes = plt.subplots(1, 2, figsize=(7.2, 3.2), sharey=False)
    codes = np.arange(32)
    keys = [f"{q}_c{c}" for c in codes for q in ("isub1", "ij1", "isub2", "ij2")]
    for ax, temp in zip(axes, (25, 125)):
        for corner in CORNERS:
            f = figures(folders[f"{corner}_temp_{temp:.1f}"], keys)
            single = np.array([f[f"isub1_c{c}"] + f[f"ij1_c{c}"] for c in codes])
            stack = np.array([f[f"isub2_c{c}"] + f[f"ij2_c{c}"] for c in codes])
            ax.semilogy(codes, M1 * single, color=COLOURS[corner], label=f"{corner}: singles (A)")
            ax.semilogy(codes, 2 * M2 * stack, color=COLOURS[corner], ls="--", label=f"{corner}: 2 x stacks (P1)")
        ax.set_title(f"{temp} C", fontsize=9)
        ax.set_xlabel("code (PW = -20 mV x code)", fontsize=8)
        ax.set_xlim(0, 31)
        ax.grid(True, which="major", lw=0.4)
        ax.tick_params(labelsize=7)
    axes[0].set_ylabel("current (A)", fontsize=8)
    handles, labels = axes[0].get_legend_handles_labels()
    fig.legend(handles, labels, fontsize=6, loc="lower center", ncol=3, frameon=False, bbox_to_anchor=(0.5, 0.035))
    stamp(axes[1], record, "composition", "kit devices, drawn junctions")
    fig.tight_layout(rect=(0, 0.16, 1, 1))
    save(fig, "leakage.png")


def plot_pm(record):
    folders = runs_of("pm")
    fig, ax = plt.subplots(figsize=(4.8, 3.0))
    loads = np.array([float(c) for c in CLOADS])
    for corner in CORNERS:
        pm = []
        for c in CLOADS:
            match = [p for n, p in folders.items() if n.startswith(corner + "_") and f"cload_{c}" in n]
            if len(match) != 1:
                raise SystemExit(f"pm: {len(match)} run folders for {corner}, cload {c}: {sorted(folders)}")
            pm.append(figures(match[0], ["pm_deg"])["pm_deg"])
        ax.semilogx(loads * 1e12, pm, "o-", color=COLOURS[corner], label=corner, ms=3)
    ax.axhline(55, color="k", lw=0.8, ls=":", label="limit 55 deg")
    ax.set_xlabel("p-well load (pF)", fontsize=8)
    ax.set_ylabel("phase margin (deg)", fontsize=8)
    ax.set_xticks(loads * 1e12, [f"{x * 1e12:g}" for x in loads])
    ax.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    ax.tick_params(labelsize=7)
    ax.grid(True, lw=0.4)
    ax.legend(fontsize=7)
    stamp(ax, record, "pm", "extracted buffer, schematic bias")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, "pm.png")


def plot_settle(record):
    folders = runs_of("settle")
    fig, ax = plt.subplots(figsize=(4.8, 3.0))
    for corner in CORNERS:
        match = [p for n, p in folders.items() if n.startswith(corner + "_")]
        if len(match) != 1 or not (match[0] / "settle_pw.txt").exists():
            raise SystemExit(f"settle: no waveform for {corner}")
        # the waveform is case 1's (the loop's steps); its own figures label it
        f = figures(match[0], ["t_settle_loop_us", "pw_peak_loop_v"])
        data = np.loadtxt(match[0] / "settle_pw.txt")
        ax.plot(data[:, 0] * 1e6, data[:, 1], color=COLOURS[corner], lw=1,
                label=f"{corner}: settles in {f['t_settle_loop_us']:.1f} us, peak {f['pw_peak_loop_v']:.3f} V")
    ax.axhline(0.3, color="k", lw=0.8, ls=":")
    ax.set_xlabel("time (us); code 31 at 60 us, code 0 at 260 us", fontsize=8)
    ax.set_ylabel("V(PW) (V), 200 pF", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.grid(True, lw=0.4)
    ax.legend(fontsize=6, loc="center right")
    stamp(ax, record, "settle", "extracted core")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, "settle.png")


def dacbuf_errors(folder):
    text = (folder / "run.log").read_text(errors="replace")
    rows = re.findall(rf"code={NUMBER}\s+pw={NUMBER}\s+err_mv={NUMBER}", text)
    if len(rows) != 32:
        raise SystemExit(f"{folder}: {len(rows)} codes in run.log, not 32")
    err = np.zeros(32)
    for code, pw, _ in rows:
        c = int(round(float(code)))
        err[c] = (float(pw) + 0.02 * c) * 1e3       # signed error, mV
    return err


def plot_dacbuf(record):
    errors = {n: dacbuf_errors(p) for n, p in runs_of("dacbuf").items()}
    errors.update({"nominal " + n: dacbuf_errors(p) for n, p in runs_of("dacbuf_nominal", "dacbuf").items()})
    nominal = [n for n in errors if "sample" not in n]
    samples = [n for n in errors if "sample" in n]
    if len(nominal) != 1 or len(samples) != 30:
        raise SystemExit(f"dacbuf: {len(nominal)} nominal runs and {len(samples)} samples, not 1 and 30")
    codes = np.arange(32)
    fig, ax = plt.subplots(figsize=(4.8, 3.0))
    for n in samples:
        ax.plot(codes, errors[n], color="0.7", lw=0.5)
    ax.plot(codes, errors[nominal[0]], color="tab:blue", lw=1.5, label="nominal")
    ax.plot([], [], color="0.7", lw=0.5, label="30 mismatch samples")
    ax.axhline(15, color="k", lw=0.8, ls=":", label="limit +-15 mV")
    ax.axhline(-15, color="k", lw=0.8, ls=":")
    ax.set_xlabel("code", fontsize=8)
    ax.set_ylabel("V(PW) + 20 mV x code (mV)", fontsize=8)
    ax.set_xlim(0, 31)
    ax.tick_params(labelsize=7)
    ax.grid(True, lw=0.4)
    ax.legend(fontsize=6, loc="lower left")
    worst = max(np.abs(e).max() for e in errors.values())
    ax.set_title(f"tt, 25 C: worst {worst:.2f} mV over the 31 runs", fontsize=8)
    stamp(ax, record, "dacbuf", "extracted core; nominal: " + record.get("dacbuf_nominal", {}).get("start_utc", "?"))
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, "dacbuf.png")


def plot_inrange(record):
    folders = runs_of("inrange")
    fig, ax = plt.subplots(figsize=(4.8, 3.0))
    colours = {1: "tab:blue", 2: "tab:orange", 3: "tab:purple"}
    for level in (1, 2, 3):
        match = [p for n, p in folders.items() if f"level_{level:.1f}" in n]
        if len(match) != 1 or not (match[0] / "codes.txt").exists():
            raise SystemExit(f"inrange: no codes for level {level}")
        f = figures(match[0], ["balance_code", "settled_code", "error_codes"])
        data = np.loadtxt(match[0] / "codes.txt")
        t, bits = data[:, 0], data[:, 1::2]
        vdd = bits.max()
        code = (bits / vdd > 0.5) @ (2 ** np.arange(5))
        ax.plot(t * 1e3, code, color=colours[level], lw=1,
                label=f"balance {int(f['balance_code'])}: settled {int(f['settled_code'])}, "
                      f"error {int(f['error_codes'])}")
        ax.axhline(f["balance_code"] - 0.5, color=colours[level], lw=0.6, ls=":")
    ax.set_xlabel("time (ms); reset to 0.1 ms, one decision every 16 clocks (0.49 ms)", fontsize=7)
    ax.set_ylabel("code", fontsize=8)
    ax.set_ylim(-0.5, 31.5)
    ax.tick_params(labelsize=7)
    ax.grid(True, lw=0.4)
    ax.legend(fontsize=6, loc="lower right", bbox_to_anchor=(1, 0.06))
    ax.set_title("tt, 25 C, test current from SNSB (bench only); dotted: balance", fontsize=8)
    stamp(ax, record, "inrange", "extracted core")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, "inrange.png")


# each plot and the runs it reads
PLOTS = {"composition": (plot_leakage, ["composition"]), "pm": (plot_pm, ["pm"]),
         "settle": (plot_settle, ["settle"]), "dacbuf": (plot_dacbuf, ["dacbuf", "dacbuf_nominal"]),
         "inrange": (plot_inrange, ["inrange"])}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rerun", action="store_true", help="run every bench again")
    parser.add_argument("--plot", action="store_true", help="plot from build/plots/ only")
    parser.add_argument("--jobs", default="2", help="ngspice runs at once (signoff sim -j), 2 by default")
    parser.add_argument("names", nargs="*", default=list(PLOTS), help="some of: " + " ".join(PLOTS))
    args = parser.parse_args()
    if plt is None:
        raise SystemExit("doc/plots.py needs matplotlib (pip install matplotlib)")
    for n in args.names:
        if n not in PLOTS:
            raise SystemExit(f"unknown plot {n}")
    runs = [r for n in args.names for r in PLOTS[n][1]]
    if args.plot:
        path = BUILD / "runs.json"
        record = json.loads(path.read_text()) if path.exists() else {}
    else:
        record = run_all(runs, args.rerun, args.jobs)
    for n in args.names:
        PLOTS[n][0](record)


if __name__ == "__main__":
    sys.exit(main())
