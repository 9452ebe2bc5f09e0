#!/usr/bin/env python3
# ==============================================================================
# long_forms.py: shortened transients against their long forms
# ==============================================================================
import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# ------------------------------------------------------------------------------
# Forms
# ------------------------------------------------------------------------------
# The long forms are the benches as signed at commit 9fed5a0, restored through
# the decks' own parameters.

LONG = {
    "compress": ["first_dbm=-34", "levels=16", "dwell=10n", "max_step=4p"],
    "function": ["first_edge=30n", "bypass_dwell=25n", "dwell=25n", "max_step=4p"],
    "model":    ["first_dbm=-32", "levels=14", "dwell=10n", "max_step=4p"],
    "protect":  ["dwell=40n", "max_step=4p"],
    "startup":  ["final_time=40u"],
}

FIGURES = {
    "compress": ["p1db_dbm", "gain_db"],
    "function": ["gain_db"] + [f"state{state}_gain_db" for state in range(1, 6)],
    "model":    ["s21_error_db", "iip3_dbm", "vsat_v", "amplifier_p1db_dbm"],
    "protect":  ["vgs_peak_10dbm_v", "vgd_peak_10dbm_v", "vgs_peak_16dbm_v", "vgd_peak_16dbm_v",
                 "vdd_current_10dbm_ma", "vdd_current_16dbm_ma"],
    "startup":  ["settle_error_pct", "supply_error_pct", "lna_error_pct", "buffer_error_pct"],
}

LOGS = {"compress": "post.log", "function": "post.log", "model": "command.log", "protect": "run.log",
        "startup": "run.log"}

SHAPES = {
    "compress": ("16 levels of 10 ns from -34 dBm, 4 ps steps, 160 ns",
                 "13 levels of 6 ns from -32 dBm, 10 ps steps, 78 ns"),
    "function": ("state 0 for 30 ns, each other state for 25 ns, 4 ps steps, 155 ns",
                 "state 0 for 8 ns, state 1 for 22 ns, each later state for 16 ns, 10 ps steps, 94 ns"),
    "model":    ("amplifier's tone in 14 levels of 10 ns from -32 dBm, 4 ps steps, 140 ns",
                 "amplifier's tone in 13 levels of 6 ns from -32 dBm, 10 ps steps, 78 ns"),
    "protect":  ("+10 and +16 dBm for 40 ns each, 4 ps steps, 80 ns",
                 "+10 and +16 dBm for 10 ns each, 10 ps steps, 20 ns"),
    "startup":  ("final currents at 40 us, 40 us", "final currents at 16 us, 16 us"),
}


def command(config, bench, form, corner, out):
    line = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    if form == "long":
        line += [word for pair in LONG[bench] for word in ("--at", pair)]
    return line


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(job):
    """Runs one form of one bench and returns its CPU seconds, wall seconds and exit status."""
    line, log = job
    start = time.monotonic()
    with open(log, "w") as output:
        process = subprocess.Popen(line, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    return usage.ru_utime + usage.ru_stime, time.monotonic() - start, os.waitstatus_to_exitcode(status)


def figures(out, bench):
    """Every 'name = number' line of the bench's run logs (one a state), each name's values in order."""
    logs = sorted((out / "spec" / bench).glob(f"*/{LOGS[bench]}"))
    if not logs:
        raise SystemExit(f"long_forms: no run of {bench} under {out}")
    values = {}
    for line in "\n".join(log.read_text() for log in logs).splitlines():
        # a measure prints its point after the value ("name = value at= time")
        name, _, number = line.partition("=")
        try:
            value = float(number.split()[0])
        except (ValueError, IndexError):
            continue
        values.setdefault(name.strip(), []).append(value)
    return values


def shown(value):
    return f"{value:.4f}" if value == 0 or abs(value) >= 0.01 else f"{value:.3g}"


def failures(log):
    """The lines of a signoff sim log that name a run without a figure."""
    if not log.is_file():
        return [f"{log} is missing"]
    return [line.strip() for line in log.read_text().splitlines()
            if "ngspice:" in line and not line.startswith("row ")]


# ------------------------------------------------------------------------------
# Note
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="shortened transients against their long forms")
    parser.add_argument("--config", default="signoff/eskarn.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--out", type=Path, default=Path("build/long-forms"))
    parser.add_argument("--reuse", action="store_true",
                        help="read the runs already in --out and simulate nothing; no CPU time is given")
    args = parser.parse_args(argv)

    args.out.mkdir(parents=True, exist_ok=True)
    runs = [(bench, form) for bench in LONG for form in ("long", "short")]
    jobs = [(command(args.config, bench, form, args.corner, args.out / f"{bench}_{form}"),
             args.out / f"{bench}_{form}.log") for bench, form in runs]
    if args.reuse:
        results = {run: (None, None, 0 if (args.out / f"{run[0]}_{run[1]}").is_dir() else 1) for run in runs}
    else:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = dict(zip(runs, pool.map(simulate, jobs)))
    # A run that failed keeps its place in the note, with what signoff printed
    failed = {}
    for (run, (_, _, status)), (_, log) in zip(results.items(), jobs):
        lines = failures(log)
        if status != 0 or lines:
            failed[run] = lines

    print("Each shortened transient keeps its method and is read by the same code. The forms are as follows.")
    print()
    print("| Bench | Long form | Short form |")
    print("|---|---|---|")
    for bench, (before, after) in SHAPES.items():
        print(f"| {bench} | {before} | {after} |")
    print()
    print(f"The table below gives the CPU time of each run, including the cells' extraction, "
          f"and each figure of the two forms at {args.corner}. Where a figure has a value for "
          f"each state, the column holds the largest.")
    print()
    print("| Bench | Figure | Long form | Short form | Short less long |")
    print("|---|---|---|---|---|")
    for bench in LONG:
        long, short = figures(args.out / f"{bench}_long", bench), figures(args.out / f"{bench}_short", bench)
        if args.reuse:
            print(f"| {bench} | CPU time (s) | not measured | not measured | |")
        else:
            print(f"| {bench} | CPU time (s) | {results[bench, 'long'][0]:.0f} | {results[bench, 'short'][0]:.0f} "
                  f"| {results[bench, 'short'][0] - results[bench, 'long'][0]:+.0f} |")
        for name in FIGURES[bench]:
            if name not in long and name not in short:
                raise SystemExit(f"long_forms: {bench} printed no {name} in either form")
            if name not in long or name not in short:
                cells = [shown(max(form[name])) if name in form else "no figure" for form in (long, short)]
                print(f"| {bench} | {name} | {cells[0]} | {cells[1]} | |")
                continue
            before, after = max(long[name]), max(short[name])
            change = after - before
            print(f"| {bench} | {name} | {shown(before)} | {shown(after)} | {'+' if change >= 0 else ''}{shown(change)} |")
    print()
    print("Runs that gave no figure:")
    for (bench, form), lines in failed.items():
        print(f"- {bench}, {form} form: " + (" ".join(lines) or "signoff sim exited non-zero"))
    if not failed:
        print("none")
    print()
    print("The commands were as follows, each at the corner above.")
    print()
    for (bench, form), (line, _) in zip(runs, jobs):
        out = line.index("--out")
        print(f"- {bench}, {form} form: `{' '.join(line[:out] + line[out + 2:])}`")
    return 0


if __name__ == "__main__":
    sys.exit(main())
