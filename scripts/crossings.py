#!/usr/bin/env python3

import argparse
import concurrent.futures
import datetime
import pathlib
import re
import subprocess
import sys
import tomllib


CONFIG = "crossings/rotlyn_crossings.toml"
OUT = pathlib.Path("build/signoff/cross")

# bench and the parameters it runs at, besides the corner's own VIN
RUNS = [
    ("level_shifter", {}),
    ("loop", {"iload": "0"}),
    ("loop", {"iload": "10m"}),
    ("dc", {"iload": "100u"}),
    ("dc", {"iload": "10m"}),
    ("bg_start", {"pass": "0"}),
    ("step", {}),
    ("wake", {"iload": "0"}),
    ("line_step", {"iload": "10m"}),
    ("bg_loop", {}),
]

# line_step steps VIN from 2.0 to 3.3 V and back on its own, so the corner's VIN is not set
OWN_VIN = {"line_step"}


def own_corners(config):
    with open(config, "rb") as handle:
        return {corner["name"]: corner["vdd"] for corner in tomllib.load(handle)["corner"]}


def run_name(bench, params):
    return "_".join([bench] + [f"{key}_{value}" for key, value in params.items()])


def simulate(corner, vdd, bench, params):
    folder = OUT / corner / run_name(bench, params)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1",
               "--samples", "0", "--out", str(folder)]
    if bench not in OWN_VIN:
        command += ["--at", f"vdd={vdd}"]
    for key, value in params.items():
        command += ["--at", f"{key}={value}"]

    # signoff empties the run folder first, so the log goes beside it
    log = folder.with_suffix(".log")
    log.parent.mkdir(parents=True, exist_ok=True)
    started = datetime.datetime.now(datetime.timezone.utc)
    with open(log, "w") as handle:
        handle.write("$ " + " ".join(command) + "\n")
        handle.write(f"started {started:%Y-%m-%d %H:%M:%S} UTC\n")
        handle.flush()
        code = subprocess.call(command, stdout=handle, stderr=subprocess.STDOUT)
        ended = datetime.datetime.now(datetime.timezone.utc)
        handle.write(f"ended {ended:%Y-%m-%d %H:%M:%S} UTC, exit {code}\n")


def figures(log):
    lines = log.read_text().splitlines()
    printed = [line for line in lines if ": " in line and "=" in line.split(": ", 1)[1]
               and not line.startswith(("row ", "$ "))]
    rows = [line for line in lines if line.startswith("row ")]
    errors = [line for line in lines if "error" in line.lower() and not line.startswith("row ")]
    return printed, rows, errors


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=2, help="runs at once, one core each")
    parser.add_argument("--corner", action="append", help="only these corners")
    parser.add_argument("--bench", action="append", help="only these benches")
    args = parser.parse_args()

    corners = own_corners(CONFIG)
    chosen = [(corner, vdd, bench, params)
              for bench, params in RUNS if not args.bench or bench in args.bench
              for corner, vdd in corners.items() if not args.corner or corner in args.corner]

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.j) as pool:
        list(pool.map(lambda job: simulate(*job), chosen))

    # the summary covers every log in the run folder, earlier calls included
    failed = 0
    summary = []
    for bench, params in RUNS:
        for corner in corners:
            log = OUT / corner / (run_name(bench, params) + ".log")
            if not log.exists():
                summary.append(f"{corner} {run_name(bench, params)}: not run")
                failed += 1
                continue
            printed, rows, errors = figures(log)
            ended = [line for line in log.read_text().splitlines() if line.startswith("ended ")]
            code = re.search(r"exit (-?\d+)$", ended[-1]) if ended else None
            code = int(code.group(1)) if code else None
            if code is None:
                state = "ended, exit status not recorded" if ended else "unfinished"
            else:
                state = "ran" if code == 0 else f"FAILED (exit {code})"
            failed += code != 0
            summary.append(f"{corner} {run_name(bench, params)}: {state}, log {log}")
            summary += ["  " + line for line in printed + rows + errors]

    text = "\n".join(summary) + f"\n{failed} of {len(corners) * len(RUNS)} runs failed or were not run\n"
    (OUT / "summary.txt").write_text(text)
    sys.stdout.write(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
