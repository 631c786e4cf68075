"""The figures of the search's run through the stock flow (flow/run.sh), from its results folder.

  violations      detailed routing's DRC violations (the flow's metric after its last iteration, and the
                  count in its report 5_route_drc.rpt, which must agree) plus nets that break the antenna
                  rule on the routed design (check_antennas in flow/report.tcl)
  setup_slack_ns  worst setup slack, slow and fast corners (flow/report.tcl: RCX parasitics, 5 % derate)
  hold_slack_ns   worst hold slack, slow and fast corners
  power_uw        the logic's total power at typical (tt, 25 C, 1.8 V); power_slow_uw and power_fast_uw too

Every figure must be found; a missing report or line is an error (exit 1), never a zero.
Usage: python3 flow/figures.py WORK (WORK = the flow's WORK_HOME, build/flow)
"""

import json
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def config_libs():
    """SLOW_, FAST_ and TYP_LIB_FILES of flow/config.mk, with $(PDK_ROOT) filled in."""
    text = (ROOT / "flow" / "config.mk").read_text()
    libs = {}
    for key in ("SLOW", "FAST", "TYP"):
        m = re.search(rf"^export {key}_LIB_FILES\s*=\s*(.+)$", text, re.M)
        if not m:
            sys.exit(f"flow/figures.py: {key}_LIB_FILES is not in flow/config.mk")
        libs[f"{key}_LIB_FILES"] = m.group(1).strip().replace("$(PDK_ROOT)", os.environ["PDK_ROOT"])
    return libs


def main():
    work = pathlib.Path(sys.argv[1]).resolve()
    results = work / "results" / "sky130hd" / "search" / "base"
    logs = work / "logs" / "sky130hd" / "search" / "base"
    reports = work / "reports" / "sky130hd" / "search" / "base"

    route = logs / "5_2_route.json"
    if not route.exists():
        sys.exit(f"flow/figures.py: {route} is missing")
    metrics = json.loads(route.read_text())
    if "detailedroute__route__drc_errors" not in metrics:
        sys.exit("flow/figures.py: detailed routing's metrics give no DRC count")
    drc = int(metrics["detailedroute__route__drc_errors"])
    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.exists():
        sys.exit(f"flow/figures.py: {drc_report} is missing")
    listed = len(re.findall(r"^\s*violation type", drc_report.read_text(), re.M))
    if listed != drc:
        sys.exit(f"flow/figures.py: the DRC report lists {listed} violations, the metric says {drc}")

    env = dict(os.environ, FLOW_RESULTS=str(results), SEARCH_SDC=str(ROOT / "flow" / "constraint.sdc"),
               **config_libs())
    done = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "report.tcl")], cwd=work, env=env,
                          capture_output=True, text=True)
    (work / "report.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"^\[?ERROR", done.stdout + done.stderr, re.M):
        sys.exit(f"flow/figures.py: flow/report.tcl failed (exit {done.returncode}); see {work}/report.log")
    out = done.stdout
    slack = {}
    for corner, check, value in re.findall(r"^slack (\w+) (setup|hold) (\S+)$", out, re.M):
        slack[corner, check] = float(value)      # 'none' (no path) is not a number: an error
    power = {c: float(v) for c, v in re.findall(r"^power (\w+) (\S+)$", out, re.M)}
    antenna = re.search(r"^antenna (\d+)$", out, re.M)
    missing = [k for k in [(c, k) for c in ("slow", "fast") for k in ("setup", "hold")] if k not in slack]
    missing += [c for c in ("typ", "slow", "fast") if c not in power]
    if missing or not antenna:
        sys.exit(f"flow/figures.py: flow/report.tcl gave no figure for {missing or 'antenna'}; see {work}/report.log")

    for (corner, check), value in sorted(slack.items()):
        print(f"{check}_slack_{corner}_ns = {value:.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna.group(1)}")
    print(f"violations = {drc + int(antenna.group(1))}")
    print(f"setup_slack_ns = {min(slack[c, 'setup'] for c in ('slow', 'fast')):.4f}")
    print(f"hold_slack_ns = {min(slack[c, 'hold'] for c in ('slow', 'fast')):.4f}")
    print(f"power_slow_uw = {power['slow'] * 1e6:.4g}")
    print(f"power_fast_uw = {power['fast'] * 1e6:.4g}")
    print(f"power_uw = {power['typ'] * 1e6:.4g}")


if __name__ == "__main__":
    main()
