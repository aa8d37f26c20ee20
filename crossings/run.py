import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "crossings/crossings.toml"

# crossing: corner of the configuration and the operating point that it is moved to
CROSSINGS = [
    ("slow and cold", "ss_cold", None),
    ("fast and hot at low supply", "ff_hot", "vdd=1.62"),
    ("slow and hot", "ss_cold", "temp=85"),
    ("slow transistors, low passives", "ss_passives_low", None),
    ("fast transistors, high passives", "ff_passives_high", None),
]

# the shortest bench of each block, and the whole function
BENCHES = [
    ("bias", "startup"),
    ("input_pair, steering, output_pair", "headroom"),
    ("output_pair", "trimsteps"),
    ("every block", "stability"),
    ("whole macro", "gain100"),
    ("whole macro", "gain500"),
    ("whole macro", "small"),
]


def simulate(job):
    crossing, corner, at, block, bench = job
    folder = f"build/crossings/{bench}_{corner}" + (f"_{at.replace('=', '')}" if at else "")
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", folder]
    if at:
        command += ["--at", at]
    result = subprocess.run(command, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines()
             if line.startswith("row ") and "stretch" not in line]
    # signoff sim exits non-zero on a missed row too, which the row's own line reports
    failed = not lines or "SIGNOFF ERROR" in result.stdout + result.stderr
    return job, lines, failed, (result.stdout + result.stderr).strip().splitlines()[-1:]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 crossings/run.py")
    parser.add_argument("--out", default="crossings/results.rst")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True, check=True).stdout.strip()
    jobs = [(crossing, corner, at, block, bench)
            for crossing, corner, at in CROSSINGS for block, bench in BENCHES]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(simulate, jobs))

    state = f"commit {commit}" + (" with uncommitted changes" if dirty else "")
    text = ["Crossings of the specification's ranges",
            "=======================================", "",
            f"Written by crossings/run.py (make crossings) on {state}. Each line is the verdict that",
            "`signoff sim` printed for one row at the corner and operating point named, with the output",
            "pair extracted from its layout and the other blocks as schematics. signoff sim words every",
            "such line \"on the schematic\" even so. These runs are outside CI.", ""]
    failures = 0
    for crossing, corner, at in CROSSINGS:
        title = f"{crossing} ({corner}" + (f", {at}" if at else "") + ")"
        text += [title, "-" * len(title), ""]
        for job, lines, failed, tail in results:
            if job[:3] != (crossing, corner, at):
                continue
            text.append(f"{job[4]} ({job[3]}):")
            text.append("")
            if failed:
                failures += 1
                text += [f"- run failed: {' '.join(tail)}"]
            text += [f"- {line[4:]}" for line in lines]
            text.append("")
    Path(args.out).write_text("\n".join(text))
    missed = sum(" missed " in line or "not measured" in line
                 for _, lines, _, _ in results for line in lines)
    print(f"crossings: {len(results)} runs, {failures} failed, {missed} rows missed; see {args.out}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
