# ==============================================================================
# cli.py: command line of the budget code
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import cascade, pads, sparam, tone
from .dataio import DataError, read_table, vector

TONE_HZ = 2.45e9
PIN_RAIL = 0.01


def run_folder(argument):
    folder = argument or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError("no run folder given and SIGNOFF_DIR is not set")
    return Path(folder)


def show(name, value):
    print(f"{name} = {value:.6g}")


# ------------------------------------------------------------------------------
# Pads and cascade
# ------------------------------------------------------------------------------

def command_pad(args):
    shunt, series = pads.pi_pad(args.loss_db, args.z0)
    show("shunt_ohm", shunt)
    show("series_ohm", series)


def parse_stage(text):
    parts = text.split(":")
    try:
        if parts[0] == "passive" and len(parts) in (2, 3):
            temperature = float(parts[2]) if len(parts) == 3 else cascade.T0
            return cascade.passive_stage(float(parts[1]), temperature)
        if parts[0] == "amp" and len(parts) == 3:
            return float(parts[1]), float(parts[2])
    except ValueError:
        pass
    raise DataError(f"stage {text!r}: use passive:LOSS_DB[:KELVIN] or amp:GAIN_DB:NF_DB")


def command_cascade(args):
    nf_db, gain_db = cascade.cascade([parse_stage(text) for text in args.stages])
    show("nf_db", nf_db)
    show("gain_db", gain_db)


# ------------------------------------------------------------------------------
# S-parameters
# ------------------------------------------------------------------------------

def load_network(args):
    folder = run_folder(args.dir)
    return sparam.from_excitations(folder / "port1.dat", folder / "port2.dat")


def command_sparam(args):
    for name, value in sparam.figures(load_network(args)).items():
        show(name, value)


def command_target(args):
    network = load_network(args)
    impedance = sparam.output_impedance(network, args.freq)
    target = sparam.matching_load(network, args.freq)
    show("zout_real_ohm", impedance.real)
    show("zout_imag_ohm", impedance.imag)
    show("target_real_ohm", target.real)
    show("target_imag_ohm", target.imag)
    show("conjugate_s11_db", sparam.db(sparam.input_reflection(network, args.freq, impedance.conjugate())))
    show("available_loss_db", sparam.available_loss_db(network, args.freq))


def command_touchstone(args):
    network = load_network(args)
    comments = [
        "Eskarn receive front end, whole chain from RFIN (port 1) to RFOUT (port 2), 50 ohm",
        "port 2 is referred to VSS, the return of the mixer on the same die",
        f"corner {args.corner}, state {args.state}, bench {args.bench}, commit {args.commit}",
        "all five cells (atten, sw_driver, bias, lna_core, buffer) from their extracted layouts",
    ]
    sparam.write_touchstone(network, args.out, comments)
    print(f"wrote {args.out}")


# ------------------------------------------------------------------------------
# Tone runs
# ------------------------------------------------------------------------------

def segments(time, level, threshold):
    """Spans of time over which level stays on one side of threshold, or within threshold of itself."""
    edges = [0]
    for index in range(1, len(level)):
        if abs(level[index] - level[edges[-1]]) > threshold:
            edges.append(index)
    return [(time[start], time[stop - 1] if stop < len(time) else time[-1])
            for start, stop in zip(edges, edges[1:] + [len(time)])]


def segment_gain(time, emf, output, start, stop, periods):
    window_start = stop - periods / TONE_HZ
    if window_start < start:
        raise DataError(f"segment {start:g} to {stop:g} s is shorter than {periods} periods")
    source = tone.fundamental(time, emf, TONE_HZ, window_start, periods)
    result = tone.fundamental(time, output, TONE_HZ, window_start, periods)
    return abs(source), tone.transducer_gain_db(result, abs(source))


def compression_sweep(path, periods):
    """Input power and gain at each step of a stepped-tone run's table."""
    time, vectors = read_table(path)
    envelope = vector(vectors, "v(envelope)", path)
    spans = [span for span in segments(time, envelope, 1e-6) if span[1] - span[0] > 0]
    powers, gains = [], []
    for start, stop in spans:
        level = np.interp(stop, time, envelope)
        if level <= 0:
            continue
        amplitude, gain = segment_gain(time, vector(vectors, "v(emf)", path), vector(vectors, "output", path),
                                       start, stop, periods)
        powers.append(tone.available_dbm(amplitude))
        gains.append(gain)
    if len(powers) < 3:
        raise DataError(f"fewer than three power steps found in {path}")
    return powers, gains


def compression_point(path, periods):
    """Small-signal gain and input P1dB of a stepped-tone run."""
    powers, gains = compression_sweep(path, periods)
    point = tone.p1db(powers, gains)
    if point is None:
        raise DataError(f"{path}: gain never fell by 1 dB up to {max(powers):.1f} dBm")
    return tone.sweep(powers, gains)[2], point


def command_compress(args):
    gain, point = compression_point(run_folder(args.dir) / "compress.dat", args.periods)
    show("gain_db", gain)
    show("p1db_dbm", point)


def command_function(args):
    time, vectors = read_table(run_folder(args.dir) / "function.dat")
    pins = [vector(vectors, f"v(att{bit})") for bit in range(1, 6)]
    vdd = max(float(np.max(pin)) for pin in pins)
    if vdd <= 0:
        raise DataError("control pins never rose")
    state = sum((pin > vdd / 2).astype(int) for pin in pins)

    # A pin's edge couples into the output, so each state ends where a pin
    # leaves its rail, not where it crosses the middle.
    moving = np.any([(pin > PIN_RAIL * vdd) & (pin < (1 - PIN_RAIL) * vdd) for pin in pins], axis=0)
    label = np.where(moving, -1, state)
    gains = {}
    for start, stop in segments(time, label, 0.5):
        value = int(np.interp(stop, time, label))
        if value < 0 or stop - start < args.periods / TONE_HZ:
            continue
        _, gains[value] = segment_gain(time, vector(vectors, "v(emf)"), vector(vectors, "output"),
                                       start, stop, args.periods)
    missing = sorted(set(range(6)) - set(gains))
    if missing:
        raise DataError(f"states {missing} not found in function.dat")
    show("gain_db", gains[0])
    for value in range(1, 6):
        show(f"state{value}_gain_db", gains[value])
    for value in range(1, 6):
        show(f"state{value}_step_db", gains[value - 1] - gains[value])


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def parser():
    main = argparse.ArgumentParser(prog="budget", description="Eskarn budget and bench figures")
    commands = main.add_subparsers(dest="command", required=True)

    pad = commands.add_parser("pad", help="size a pi pad")
    pad.add_argument("loss_db", type=float)
    pad.add_argument("--z0", type=float, default=50.0)
    pad.set_defaults(run=command_pad)

    chain = commands.add_parser("cascade", help="Friis cascade of stages")
    chain.add_argument("stages", nargs="+", help="passive:LOSS_DB[:KELVIN] or amp:GAIN_DB:NF_DB")
    chain.set_defaults(run=command_cascade)

    for name, run, about in (("sparam", command_sparam, "figures of the sparam bench"),
                             ("target", command_target, "LNA input impedance that matches RFIN through the attenuator")):
        sub = commands.add_parser(name, help=about)
        sub.add_argument("dir", nargs="?", help="run folder with port1.dat and port2.dat")
        sub.set_defaults(run=run)
    commands.choices["target"].add_argument("--freq", type=float, default=TONE_HZ)

    touchstone = commands.add_parser("touchstone", help="Touchstone file of a sparam run")
    touchstone.add_argument("dir", help="run folder with port1.dat and port2.dat")
    touchstone.add_argument("out", help="the .s2p file to write")
    touchstone.add_argument("--corner", required=True)
    touchstone.add_argument("--state", type=int, required=True)
    touchstone.add_argument("--bench", default="sparam")
    touchstone.add_argument("--commit", required=True, help="git describe of the tree that ran")
    touchstone.set_defaults(run=command_touchstone)

    for name, run, periods in (("compress", command_compress, 8), ("function", command_function, 8)):
        sub = commands.add_parser(name, help=f"figures of the {name} bench")
        sub.add_argument("dir", nargs="?")
        sub.add_argument("--periods", type=int, default=periods)
        sub.set_defaults(run=run)
    return main


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except (DataError, ValueError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    return 0
