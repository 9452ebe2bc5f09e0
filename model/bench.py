# ==============================================================================
# bench.py: model bench, block runs against the whole chain
# ==============================================================================

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from budget import cli, sparam, tone
from budget.dataio import DataError, read_table, vector

from . import extract

DECKS = Path("bench/model")
OSDI = Path("build/model/eskarn.osdi")
PERIODS = 8
TWO_TONE = {"low_hz": 2.445e9, "high_hz": 2.455e9, "start": 20e-9, "window": 200e-9}
NOISE_SOURCES = (50, 25, 100, complex(50, 50))


def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Runner:
    """Writes the bench's decks into the run folder and runs them in ngspice."""

    def __init__(self, root, folder, header, netlist):
        self.root, self.folder = Path(root).resolve(), Path(folder)
        self.tokens = {"$SIGNOFF_HEADER": str(header), "$SIGNOFF_NETLIST": str(netlist),
                       "$ROOT": str(self.root), "$OSDI": str(self.root / OSDI)}

    def run(self, deck, outputs):
        text = (self.root / DECKS / deck).read_text()
        for token, value in self.tokens.items():
            text = text.replace(token, value)
        path = self.folder / deck
        path.write_text(text)
        log = path.with_suffix(".log")
        # the fixture's own includes name $ROOT, which ngspice reads from the environment
        environment = dict(os.environ, ROOT=str(self.root))
        with log.open("w") as output:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, env=environment,
                                    stdout=output, stderr=subprocess.STDOUT)
        missing = [name for name in outputs if not (self.folder / name).is_file()]
        if result.returncode != 0 or missing:
            raise DataError(f"{deck}: ngspice exited {result.returncode}, "
                            f"missing {', '.join(missing) or 'nothing'} (see {log})")
        return log.read_text()

    def path(self, name):
        return self.folder / name


def echoed(log, name):
    for line in log.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() == name:
            return float(words[1])
    raise DataError(f"{name} not printed")


def value(runner, name, vector_name):
    _, vectors = read_table(runner.path(name))
    values = vector(vectors, vector_name, name)
    if len(values) != 1:
        raise DataError(f"{name}: {vector_name} must hold one value")
    return complex(values[0])


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

def attenuator(runner):
    names = [f"atten_{state}_port{port}.dat" for state in extract.STATES for port in (1, 2, 3)]
    runner.run("atten.sp", names)
    return {state: extract.to_z(extract.s_from_runs(
                [runner.path(f"atten_{state}_port{port}.dat") for port in (1, 2, 3)],
                ["v(rfin)", "v(out)", "v(vss)"]))
            for state in extract.STATES}


def amplifier(runner):
    runner.run("amplifier.sp", [f"amplifier_port{port}.dat" for port in (1, 2, 3)])
    z = extract.to_z(extract.s_from_runs([runner.path(f"amplifier_port{port}.dat") for port in (1, 2, 3)],
                                         ["v(in)", "v(rfout)", "v(vss)"]))

    names = [f"amplifier_{kind}_{run}.dat" for run in (1, 2, 3, 4) for kind in ("gain", "noise")]
    runner.run("amplifier_noise.sp", names)
    runs = []
    for run, source in enumerate(NOISE_SOURCES, start=1):
        density = value(runner, f"amplifier_noise_{run}.dat", "onoise_spectrum").real ** 2
        runs.append((source, density, value(runner, f"amplifier_gain_{run}.dat", "transfer")))
    return z, runs


def amplifier_tone(runner):
    runner.run("amplifier_tone.sp", ["amplifier_compress.dat"])
    _, p1db = cli.compression_point(runner.path("amplifier_compress.dat"), PERIODS)
    return p1db


# ------------------------------------------------------------------------------
# Model and chain
# ------------------------------------------------------------------------------

def behaviour(runner):
    log = runner.run("behaviour.sp", ["behaviour.dat", "behaviour_amplifier.dat"])
    s21 = {state: value(runner, "behaviour.dat", f"s21_{state}") for state in extract.STATES}
    _, trial_p1db = cli.compression_point(runner.path("behaviour_amplifier.dat"), PERIODS)
    return s21, echoed(log, "model_nf_db"), trial_p1db


def write_cards(runner, corner, atten_card, amp_card):
    origin = f"model bench, corner {corner}, written by model/bench.py"
    runner.path("model_cards.spice").write_text(
        extract.card("eskarn_attenuator_card", "eskarn_attenuator", atten_card, origin)
        + extract.card("eskarn_amplifier_card", "eskarn_amplifier", amp_card, origin))


def behaviour_tone(runner):
    runner.run("behaviour_tone.sp", ["behaviour_compress.dat", "behaviour_twotone.dat"])
    _, p1db = cli.compression_point(runner.path("behaviour_compress.dat"), PERIODS)
    time, vectors = read_table(runner.path("behaviour_twotone.dat"))
    iip3 = tone.two_tone_iip3(time, vector(vectors, "v(emf2)"), vector(vectors, "output"), **TWO_TONE)
    return p1db, iip3


def chain(runner):
    runner.run("chain.sp", [f"chain_{state}.dat" for state in extract.STATES])
    return {state: value(runner, f"chain_{state}.dat", "port2") for state in extract.STATES}


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="model bench: block runs, model, transistors")
    parser.add_argument("--small-signal", action="store_true",
                        help="S21 and noise only, without the amplifier's stepped tone")
    args = parser.parse_args(argv)
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise DataError(f"{', '.join(missing)} not set; run the bench through signoff")
        if not OSDI.is_file():
            raise DataError(f"{OSDI} missing; make builds it from model/eskarn.va")
        corner = os.environ["SIGNOFF_CORNER"]
        runner = Runner(Path.cwd(), os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                        os.environ["SIGNOFF_NETLIST"])

        # blocks and parameters
        atten_z = attenuator(runner)
        amp_z, noise_runs = amplifier(runner)
        atten_card = extract.attenuator_parameters(atten_z)
        amp_card = extract.amplifier_parameters(amp_z)
        amp_card.update(extract.noise_parameters(noise_runs))
        amp_card["vsat"] = extract.TRIAL_VSAT
        write_cards(runner, corner, atten_card, amp_card)

        # the model as the simulator composes it, against its own matrices
        model_s21, model_nf, trial_p1db = behaviour(runner)
        bond = extract.bond_henry(Path("bench/fixture.spice"))
        for state in extract.STATES:
            elements = extract.attenuator_elements(atten_card, state)
            expected, _ = extract.chain(np.linalg.inv(extract.delta_admittance(elements)),
                                        extract.amplifier_z(amp_card), bond)
            if abs(sparam.db(model_s21[state]) - sparam.db(expected)) > 0.01:
                raise DataError(f"state {state}: the simulated model gives {sparam.db(model_s21[state]):.3f} dB, "
                                f"its matrices {sparam.db(expected):.3f} dB")

        chain_s21 = chain(runner)

        # tanh limit from the stage's own compression
        if not args.small_signal:
            amp_p1db = amplifier_tone(runner)
            amp_card["vsat"] = extract.saturation(amp_p1db, trial_p1db)
            write_cards(runner, corner, atten_card, amp_card)
            model_p1db, iip3 = behaviour_tone(runner)
    except (DataError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for state in extract.STATES:
        show("s21_error_db", abs(sparam.db(model_s21[state]) - sparam.db(chain_s21[state])))
    for state in extract.STATES:
        show(f"state{state}_model_s21_db", sparam.db(model_s21[state]))
        show(f"state{state}_chain_s21_db", sparam.db(chain_s21[state]))
    show("model_nf_db", model_nf)
    show("amplifier_nf_db", extract.noise_figure_db(amp_card))
    if not args.small_signal:
        show("iip3_dbm", iip3)
        show("model_p1db_dbm", model_p1db)
        show("amplifier_p1db_dbm", amp_p1db)
        show("vsat_v", amp_card["vsat"])
    return 0
