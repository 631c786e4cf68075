"""reset: the search from power-up in Icarus (four-state), with its inputs defined.
"""

import os
import pathlib
import re
import subprocess

# How the figures are made:
# benches/reset_tb.sv runs three power-up orders (reset and a bad rail together, reset alone, the rail late
# after an early release), the loop running, HOLD, tester mode, vneg_ok falling with the clock running and
# with it stopped, and an asynchronous reset with no clock. Every output bit (code[4:0], tflag, eq, boost) of each
# order is sampled after reset and after vneg_ok falls, with the clock stopped and around every clock edge.
#
# Printed: unknown_outputs (output bits found X or Z, over all samples; each one is listed), samples.
# Exits non-zero when Icarus fails to build or run the bench, or the bench does not reach its end.

ROOT = pathlib.Path(__file__).resolve().parent.parent


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    folder.mkdir(parents=True, exist_ok=True)
    sources = [ROOT / "rtl" / "search.sv", ROOT / "benches" / "reset_tb.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", "reset_tb.vvp", "-s", "reset_tb",
                            *map(str, sources)], cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode:
        raise SystemExit(f"reset: iverilog failed:\n{build.stdout}{build.stderr}")
    sim = subprocess.run(["vvp", "-n", "reset_tb.vvp"], cwd=folder, capture_output=True, text=True)
    out = sim.stdout + sim.stderr
    (folder / "vvp.log").write_text(out)
    if sim.returncode:
        raise SystemExit(f"reset: vvp failed (exit {sim.returncode}):\n{out[-2000:]}")
    listed = re.findall(r"^unknown order\d .*$", out, re.M)
    count = re.search(r"^unknown (\d+)$", out, re.M)
    samples = re.search(r"^samples (\d+)$", out, re.M)
    if not (count and samples and re.search(r"^done$", out, re.M)):
        raise SystemExit(f"reset: the bench did not reach its end:\n{out[-2000:]}")
    if int(count.group(1)) != len(listed) or int(samples.group(1)) == 0:
        raise SystemExit(f"reset: {len(listed)} unknown bits listed against a count of {count.group(1)}")
    for line in listed[:50]:
        print(line)
    print(f"samples = {samples.group(1)}")
    print(f"unknown_outputs = {count.group(1)}")


if __name__ == "__main__":
    main()
