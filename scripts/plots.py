#!/usr/bin/env python3
# ==============================================================================
# plots.py: datasheet curves and figures from signoff sim runs
# ==============================================================================
import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from budget import cli, sparam, tone  # noqa: E402
from budget.dataio import DataError, read_table, vector  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
STABILITY_CORNERS = ["tt", "ff_cold"]
STATES = list(range(6))
BAND_HZ = (2.4e9, 2.5e9)
SPOT_HZ = (2.4e9, 2.45e9, 2.5e9)
STEP_WINDOW_DB = (5, 7)
TOTAL_LEAST_DB = 28
CORNER_COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}
STATE_COLOURS = plt.get_cmap("viridis")(np.linspace(0, 0.9, len(STATES)))
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_folder(root, bench, corner, state=None):
    """A run's folder under ROOT/spec/BENCH.

    signoff names it by the corner, and by the state as a real number when
    --at set one (tt_state_0.0), so the integer spelling is tried first.
    """
    base = Path(root) / "spec" / bench
    names = [corner] if state is None else [f"{corner}_state_{state}", f"{corner}_state_{state}.0"]
    for name in names:
        if (base / name).is_dir():
            return base / name
    raise DataError(f"{base / names[-1]}: no such run")


def printed(folder, name):
    """Every number the run printed as 'name = value', in order."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise DataError(f"{log}: no such file")
    values = []
    for line in log.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if not match or match.group(1) != name:
            continue
        try:
            values.append(float(match.group(2)))
        except ValueError:
            raise DataError(f"{log}: {name} = {match.group(2)} is not a number") from None
    if not values:
        raise DataError(f"{log}: {name} was never printed")
    if not np.all(np.isfinite(values)):
        raise DataError(f"{log}: {name} is not finite")
    return values


def spot(grid, values, frequency):
    """The value at frequency, which must lie on the grid."""
    grid = np.asarray(grid, dtype=float)
    index = int(np.argmin(np.abs(grid - frequency)))
    if abs(grid[index] - frequency) > 1e-6 * frequency:
        raise DataError(f"{frequency:g} Hz is not on the grid")
    return float(np.asarray(values)[index])


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def network(folder):
    return sparam.from_excitations(Path(folder) / "port1.dat", Path(folder) / "port2.dat")


def noise_curve(folder):
    """Frequency (Hz) and noise figure (dB) of a noise_sweep run."""
    path = Path(folder) / "noise_sweep.dat"
    frequency, vectors = read_table(path)
    figure = vector(vectors, "nf_db", path)
    if np.iscomplexobj(figure) or np.any(figure < 0):
        raise DataError(f"{path}: a noise figure is complex or below 0 dB")
    return frequency, figure


def steps(folder):
    """The five gain steps and the total (dB) printed by a steps run."""
    values = printed(folder, "step_db")
    if len(values) != 5:
        raise DataError(f"{folder}: {len(values)} steps printed, not 5")
    return values, printed(folder, "total_db")[-1]


def compression(folder):
    """Input power (dBm), gain (dB), small-signal gain and P1dB of a compress run."""
    powers, gains = cli.compression_sweep(Path(folder) / "compress.dat", 8)
    power, gain, small_signal = tone.sweep(powers, gains)
    point = tone.p1db(powers, gains)
    if point is None:
        raise DataError(f"{folder}: gain never fell by 1 dB up to {max(powers):.1f} dBm")
    return power, gain, small_signal, point


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise DataError("git describe gave no commit")
    return result.stdout.strip()


def finish(figure, path, bench, corners, describe):
    figure.text(0.01, 0.012,
                f"Made by make plots from the {bench} bench at {', '.join(corners)}, commit {describe}, "
                "with atten, lna_core and bias extracted",
                fontsize=6.5, color="0.35")
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def mark_band(axis):
    axis.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.85", zorder=0, label="2.4 to 2.5 GHz")


def draw_sparams(networks, path, describe):
    figure, (gain_axis, match_axis) = plt.subplots(1, 2, figsize=(9, 3.8), layout="constrained")
    figure.get_layout_engine().set(rect=(0, 0.04, 1, 0.96))
    for state in STATES:
        data = networks[("tt", state)]
        gain_axis.plot(data.f / 1e9, sparam.db(data.s[:, 1, 0]), color=STATE_COLOURS[state], label=f"state {state}")
        match_axis.plot(data.f / 1e9, sparam.db(data.s[:, 0, 0]), color=STATE_COLOURS[state], label=f"state {state}")
    for axis, title in ((gain_axis, "S21, tt"), (match_axis, "S11, tt")):
        mark_band(axis)
        axis.set(title=title, xlabel="Frequency (GHz)", ylabel="dB", xlim=(0.5, 10))
        axis.grid(True, color="0.9")
    match_axis.legend(fontsize=7, loc="lower right")
    finish(figure, path, "sparam", ["tt"], describe)


def draw_stability(networks, path, describe):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.8), sharey=True, layout="constrained")
    figure.get_layout_engine().set(rect=(0, 0.04, 1, 0.96))
    for axis, corner in zip(axes, STABILITY_CORNERS):
        for state in STATES:
            data = networks[(corner, state)]
            axis.semilogy(data.f / 1e9, sparam.rollett_k(data), color=STATE_COLOURS[state], label=f"state {state}")
        axis.axhline(1, color="black", linestyle="--", linewidth=1, label="K = 1")
        axis.set(title=f"Rollett K, {corner}", xlabel="Frequency (GHz)", xlim=(0.5, 10))
        axis.grid(True, which="both", color="0.9")
    axes[0].set_ylabel("K")
    axes[0].set_ylim(bottom=0.5)
    axes[1].legend(fontsize=7, loc="lower right", bbox_to_anchor=(1, 0.12), ncol=2)
    finish(figure, path, "sparam", STABILITY_CORNERS, describe)


def draw_noise(curves, path, describe):
    figure, axis = plt.subplots(figsize=(7.5, 3.8), layout="constrained")
    figure.get_layout_engine().set(rect=(0, 0.04, 1, 0.96))
    mark_band(axis)
    for corner in CORNERS:
        frequency, figure_db = curves[corner]
        axis.plot(frequency / 1e9, figure_db, color=CORNER_COLOURS[corner], label=corner)
    axis.set(title="Noise figure, state 0", xlabel="Frequency (GHz)", ylabel="NF (dB)", xlim=(1.5, 3.5))
    axis.grid(True, color="0.9")
    axis.legend(fontsize=7)
    finish(figure, path, "noise_sweep", CORNERS, describe)


def draw_steps(results, path, describe):
    figure, (step_axis, total_axis) = plt.subplots(1, 2, figsize=(8, 3.6), layout="constrained",
                                                   gridspec_kw={"width_ratios": [3, 2]})
    figure.get_layout_engine().set(rect=(0, 0.05, 1, 0.95))
    step_axis.axhspan(*STEP_WINDOW_DB, color="0.88", zorder=0, label="5 to 7 dB")
    every_step = [value for corner in CORNERS for value in results[corner][0]]
    for corner in CORNERS:
        values, _ = results[corner]
        step_axis.plot(range(1, 6), values, marker="o", color=CORNER_COLOURS[corner], label=corner)
    step_axis.set(title="Gain steps at 2.45 GHz", xlabel="Step (state k-1 to k)", ylabel="dB",
                  xticks=range(1, 6), ylim=(min(4, min(every_step) - 0.5), max(8, max(every_step) + 0.5)))
    step_axis.grid(True, color="0.9")
    step_axis.legend(fontsize=7, ncol=2)

    totals = [results[corner][1] for corner in CORNERS]
    bars = total_axis.bar(CORNERS, totals, color=[CORNER_COLOURS[corner] for corner in CORNERS])
    total_axis.bar_label(bars, fmt="%.2f", fontsize=7)
    total_axis.axhline(TOTAL_LEAST_DB, color="black", linestyle="--", linewidth=1, label="28 dB")
    total_axis.set(title="State 0 less state 5", ylabel="dB", ylim=(0, max(totals) * 1.3))
    total_axis.tick_params(axis="x", labelsize=8)
    total_axis.legend(fontsize=7, loc="upper right")
    finish(figure, path, "steps", CORNERS, describe)


def draw_compression(results, path, describe):
    figure, axis = plt.subplots(figsize=(7.5, 3.8), layout="constrained")
    figure.get_layout_engine().set(rect=(0, 0.04, 1, 0.96))
    for corner in CORNERS:
        power, gain, small_signal, point = results[corner]
        colour = CORNER_COLOURS[corner]
        axis.plot(power, gain, marker=".", color=colour, label=f"{corner}, P1dB {point:.1f} dBm")
        axis.plot([point], [small_signal - 1], marker="o", markersize=8, markerfacecolor="none",
                  markeredgewidth=1.5, color=colour)
    axis.set(title="Gain against input power at 2.45 GHz, state 0", xlabel="Available input power (dBm)",
             ylabel="Transducer gain (dB)")
    axis.grid(True, color="0.9")
    axis.legend(fontsize=7, loc="lower left")
    finish(figure, path, "compress", CORNERS, describe)


# ------------------------------------------------------------------------------
# Figures table
# ------------------------------------------------------------------------------

def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def figures_text(networks, curves, step_results, compress_results, root, describe):
    today = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    s_rows = []
    for corner in STABILITY_CORNERS:
        for state in STATES:
            values = sparam.figures(networks[(corner, state)])
            s_rows.append([corner, str(state), f"{values['s21_db']:.2f}", f"{values['s11_db']:.2f}",
                           f"{values['k_min']:.0f}" if values["k_min"] >= 100 else f"{values['k_min']:.1f}"])
    noise_rows = [[corner] + [f"{spot(*curves[corner], frequency):.2f}" for frequency in SPOT_HZ]
                  for corner in CORNERS]
    step_rows = [[corner] + [f"{value:.2f}" for value in step_results[corner][0]] + [f"{step_results[corner][1]:.2f}"]
                 for corner in CORNERS]
    compress_rows = [[corner, f"{compress_results[corner][2]:.2f}", f"{compress_results[corner][3]:.2f}"]
                     for corner in CORNERS]
    return "\n".join([
        "# Datasheet figures",
        "",
        f"Written by `make plots` through scripts/plots.py at commit {describe} on {today}, from the",
        f"`signoff sim signoff/eskarn.toml` runs in {root}/ (sparam, noise_sweep, compress and steps),",
        "with all five cells from their extraction. The plots in this folder show the same runs.",
        "",
        "## 1 S-parameters",
        "",
        "The sparam bench gives S21 at 2.45 GHz, the worst S11 over 2.4 to 2.5 GHz and the least",
        "Rollett K over 0.5 to 10 GHz in each state.",
        "",
        table(["Corner", "State", "S21 (dB)", "Worst S11 (dB)", "Least K"], s_rows),
        "",
        "## 2 Noise figure",
        "",
        "The noise figure in state 0 is read from the noise_sweep bench at the band's edges and centre.",
        "",
        table(["Corner", "2.4 GHz (dB)", "2.45 GHz (dB)", "2.5 GHz (dB)"], noise_rows),
        "",
        "## 3 Gain steps",
        "",
        "The steps bench gives each step at 2.45 GHz and the gain of state 0 less that of state 5,",
        "all in dB.",
        "",
        table(["Corner", "Step 1", "Step 2", "Step 3", "Step 4", "Step 5", "Total"], step_rows),
        "",
        "## 4 Compression",
        "",
        "The compress bench's stepped tone at 2.45 GHz in state 0 gives the small-signal gain and the",
        "input 1 dB compression point.",
        "",
        table(["Corner", "Small-signal gain (dB)", "Input P1dB (dBm)"], compress_rows),
        "",
    ])


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from signoff sim runs")
    parser.add_argument("runs", help="folder holding the sparam, state0 and steps runs")
    parser.add_argument("out", help="folder for the PNGs and figures.md")
    args = parser.parse_args(argv)
    root, out = Path(args.runs), Path(args.out)

    # every run is read before any file is written, so a bad run replaces nothing
    try:
        networks = {(corner, state): network(run_folder(root / "sparam", "sparam", corner, state))
                    for corner in STABILITY_CORNERS for state in STATES}
        curves = {corner: noise_curve(run_folder(root / "state0", "noise_sweep", corner, 0)) for corner in CORNERS}
        compress_results = {corner: compression(run_folder(root / "state0", "compress", corner, 0))
                            for corner in CORNERS}
        step_results = {corner: steps(run_folder(root / "steps", "steps", corner)) for corner in CORNERS}
        describe = commit()
        text = figures_text(networks, curves, step_results, compress_results, root, describe)
    except DataError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    draw_sparams(networks, out / "s_params.png", describe)
    draw_stability(networks, out / "stability.png", describe)
    draw_noise(curves, out / "noise.png", describe)
    draw_steps(step_results, out / "steps.png", describe)
    draw_compression(compress_results, out / "compression.png", describe)
    (out / "figures.md").write_text(text)
    print(f"wrote {out / 'figures.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
