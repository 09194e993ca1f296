#!/usr/bin/env python3
"""Paired bench: a whole-filter deck on transistors beside the model."""

import argparse
import math
import os
import shlex
import subprocess
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, ROOT)

import agree_bench  # noqa: E402
import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402


def log(message):
    print(f"paired_bench: {message}", file=sys.stderr, flush=True)


def pair_names(text):
    """--pair FIGURE:MODEL_FIGURE, both plain names."""
    parts = text.split(":")
    if len(parts) != 2 or not all(part.isidentifier() for part in parts):
        raise argparse.ArgumentTypeError(f"expected FIGURE:MODEL_FIGURE, got {text!r}")
    return tuple(parts)


def printed(text, where):
    """Every `name = number` line of a log, in order; a name printed twice is a fault."""
    found = {}
    for line in text.split("\n"):
        match = model_bench._FIGURE.match(line)
        if not match:
            continue
        name, value = match[1], match[2]
        try:
            number = float(value)
        except ValueError:
            continue
        if name in found:
            raise BenchError(f"{where}: {name} printed twice")
        if not math.isfinite(number):
            raise BenchError(f"{where}: {name} = {value} is not finite")
        found[name] = number
    return found


def run_deck(deck, folder, header, netlist):
    """The deck on the corner's netlist in folder; the figures that it echoes."""
    name = os.path.splitext(os.path.basename(deck))[0]
    path = os.path.join(folder, f"paired_{name}.sp")
    with open(path, "w", encoding="ascii") as f:
        f.write(agree_bench.whole_filter_deck(deck, header, netlist))
    log(f"ngspice {name} (whole filter)")
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    with open(os.path.join(folder, f"paired_{name}.log"), "w", encoding="ascii", errors="replace") as f:
        f.write(output)
    errors = model_bench.log_errors(output)
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice {name} failed (exit {done.returncode}): {'; '.join(errors[:3])}")
    return printed(output, name)


def run_post(command, folder):
    """The deck's own post script on its data in folder; the figures that it prints."""
    log(f"post: {command}")
    done = subprocess.run(shlex.split(command), cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": folder})
    with open(os.path.join(folder, "paired_post.log"), "w", encoding="ascii", errors="replace") as f:
        f.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"post script failed (exit {done.returncode}): {done.stderr.strip()[-300:]}")
    return printed(done.stdout, "post script")


def gaps(transistor, model, pairs):
    """For each pair the model's figure and its gap to the transistors', signed
    (model less transistors) and absolute."""
    result = {}
    for figure, model_figure in pairs:
        if figure not in transistor:
            raise BenchError(f"the deck and its post script printed no {figure}")
        if model_figure not in model:
            raise BenchError(f"the model gave no {model_figure}")
        stem = figure.rsplit("_", 1)[0]
        signed = model[model_figure] - transistor[figure]
        result[f"model_{figure}"] = model[model_figure]
        result[f"{stem}_gap_signed_db"] = signed
        result[f"{stem}_gap_db"] = abs(signed)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", required=True, help="whole-filter deck, e.g. benches/tone30.sp")
    parser.add_argument("--post", required=True, help="the deck's post command, as its bench runs it")
    parser.add_argument("--pair", type=pair_names, action="append", required=True,
                        help="FIGURE:MODEL_FIGURE, a figure of the deck beside one of the model")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist, corner = model_bench.environment()
        deck = os.path.join(ROOT, args.deck)
        if not os.path.isfile(deck):
            raise BenchError(f"{args.deck}: no such deck")

        # the transistors
        transistor = run_deck(deck, folder, header, netlist)
        transistor |= run_post(args.post, folder)

        # the model at the same corner
        _, params = model_bench.parameters(folder, header, netlist, corner)
        path = model_bench.save(folder, params)
        import model
        log("model figures")
        figures = transistor | gaps(transistor, model.figures(model.load(path), log), args.pair)
    except (BenchError, OSError, ValueError) as err:
        print(f"paired_bench: error: {err}", file=sys.stderr)
        return 1
    return model_bench.emit(figures, "paired_bench")


if __name__ == "__main__":
    sys.exit(main())
