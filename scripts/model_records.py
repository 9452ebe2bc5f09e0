#!/usr/bin/env python3
# ==============================================================================
# model_records.py: compression and two-tone records from the model
# ==============================================================================

import argparse
import datetime
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from budget import cli, tone  # noqa: E402
from budget.dataio import DataError, read_table, vector  # noqa: E402
from model.bench import Runner  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
LEVELS = (40, 35, 30, 25, 20, 15, 10)
TWO_TONE = {"low_hz": 2.445e9, "high_hz": 2.455e9, "start": 20e-9, "window": 200e-9}
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_corner(cards, folder):
    """Run the records deck on one corner's cards. Returns the compression and two-tone sweeps."""
    if not cards.is_file():
        raise DataError(f"{cards}: no model cards; run the model bench at that corner first")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_cards.spice").write_text(cards.read_text())
    runner = Runner(ROOT, folder, "", "")
    runner.run("records.sp", ["records_compress.dat", "records_two_tone.dat"])

    powers, gains = cli.compression_sweep(folder / "records_compress.dat", 8)
    time, vectors = read_table(folder / "records_two_tone.dat")
    levels = [tone.two_tone_levels(time, vector(vectors, f"v(emf{level})"), vector(vectors, f"output{level}"),
                                   **TWO_TONE)
              for level in LEVELS]
    return np.array(powers), np.array(gains), np.array(levels)


def intercept(levels, low_dbm=-40, high_dbm=-25):
    """IIP3 from straight lines of slope 1 and 3 through the low-level points."""
    chosen = [(p_in, p_tone, p_product) for p_in, p_tone, p_product in levels if low_dbm <= p_in <= high_dbm]
    if len(chosen) < 2:
        raise DataError("too few two-tone levels below the compression region")
    gain = np.mean([p_tone - p_in for p_in, p_tone, _ in chosen])
    offset = np.mean([p_product - 3 * p_in for p_in, _, p_product in chosen])
    return float((offset - gain) / (1 - 3)), float(gain), float(offset)


# ------------------------------------------------------------------------------
# Plots and note
# ------------------------------------------------------------------------------

def footer(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.3")


def draw(results, plots, source):
    figure, (gain_axis, out_axis) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner, (powers, gains, _) in results.items():
        gain_axis.plot(powers, gains, color=COLOURS[corner], label=corner)
        out_axis.plot(powers, powers + gains, color=COLOURS[corner], label=corner)
    gain_axis.set(xlabel="Available input power (dBm)", ylabel="Transducer gain (dB)",
                  title="Model gain against input power, state 0")
    out_axis.set(xlabel="Available input power (dBm)", ylabel="Output power (dBm)",
                 title="Model output power, state 0")
    for axis in (gain_axis, out_axis):
        axis.grid(True, color="0.9")
        axis.legend(fontsize=7)
    footer(figure, source)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(plots / "model_compression.png", dpi=90)
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(7, 4))
    for corner, (_, _, levels) in results.items():
        iip3, gain, offset = intercept(levels)
        axis.plot(levels[:, 0], levels[:, 1], "o-", color=COLOURS[corner], markersize=3,
                  label=f"{corner}, tone, IIP3 {iip3:.1f} dBm")
        axis.plot(levels[:, 0], levels[:, 2], "s--", color=COLOURS[corner], markersize=3,
                  label=f"{corner}, third-order product")
        if corner == "tt":
            line = np.array([-40, iip3 + 3])
            axis.plot(line, line + gain, ":", color="0.5", linewidth=0.8)
            axis.plot(line, 3 * line + offset, ":", color="0.5", linewidth=0.8)
    axis.set(xlabel="Available input power a tone (dBm)", ylabel="Output power (dBm)",
             title="Model two-tone sweep, state 0, tones 2.445 and 2.455 GHz", ylim=(-120, 20))
    axis.grid(True, color="0.9")
    axis.legend(fontsize=6, ncol=2)
    footer(figure, source)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(plots / "model_two_tone.png", dpi=90)
    plt.close(figure)


def note(results, source):
    lines = ["# Model records", "",
             f"Written by `make model-records` through scripts/model_records.py, {source}.",
             "Every figure comes from the behavioural model in state 0, with the cards that the model",
             "bench took from the block runs at each corner. The model's attenuator is linear, so the",
             "line's junctions, which clamp near +4 dBm at RFIN, are not in these records.", "",
             "The table gives the model's input 1 dB compression point and its output power at +10 dBm",
             "in from the stepped tone, and the IIP3 from lines of slope 1 and 3 through the two-tone",
             "levels from -40 to -25 dBm a tone.", "",
             "| Corner | Small-signal gain (dB) | P1dB (dBm) | Output at +10 dBm in (dBm) | IIP3 (dBm) |",
             "|---|---|---|---|---|"]
    for corner, (powers, gains, levels) in results.items():
        point = tone.p1db(list(powers), list(gains))
        small = tone.sweep(list(powers), list(gains))[2]
        iip3 = intercept(levels)[0]
        point_text = "not reached" if point is None else f"{point:.2f}"
        lines.append(f"| {corner} | {small:.2f} | {point_text} | {powers[-1] + gains[-1]:.2f} | {iip3:.2f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="compression and two-tone records from the model")
    parser.add_argument("run", type=Path, help="out folder of signoff sim of the model bench")
    parser.add_argument("plots", type=Path)
    parser.add_argument("note", type=Path)
    args = parser.parse_args(argv)

    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    source = (f"at commit {commit} on {datetime.date.today().isoformat()}, from the model bench's cards "
              f"of `signoff sim` at {', '.join(CORNERS)}")
    try:
        results = {corner: run_corner(args.run / "spec" / "model" / corner / "model_cards.spice",
                                      ROOT / "build" / "model" / "records" / corner)
                   for corner in CORNERS}
        args.plots.mkdir(parents=True, exist_ok=True)
        draw(results, args.plots, f"Made by make model-records on the model's cards from the model bench at "
                                  f"{', '.join(CORNERS)}, commit {commit}")
        args.note.write_text(note(results, source))
    except (DataError, ValueError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    print(args.note.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
