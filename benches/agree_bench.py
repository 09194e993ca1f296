#!/usr/bin/env python3
"""Agreement bench: the model's f-3dB against the whole filter's step."""

import math
import os
import re
import subprocess
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, ROOT)

import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

LEAF_FILES = ("bias.spice", "gm.spice", "phases.spice", "core.spice", "follower.spice")
STEP_AT = 450e-9  # benches/step.sp's input edge


def top_level(text, seq_path):
    """circuits/bierot.spice with its leaf blocks' includes dropped, since the
    corner's netlist carries those, and the sequencer's include made absolute."""
    lines = []
    for line in text.split("\n"):
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if match and os.path.basename(match[1]) in LEAF_FILES:
            continue
        if match and os.path.basename(match[1]) == "seq.spice":
            line = f'.include "{seq_path}"'
        lines.append(line)
    kept = "\n".join(lines)
    if ".subckt bierot " not in kept.lower():
        raise BenchError("circuits/bierot.spice holds no subcircuit bierot")
    return kept


def whole_filter_deck(deck, header, netlist):
    """A whole-filter deck on the corner's netlist: the top and the harness inlined."""
    with open(os.path.join(ROOT, "circuits", "bierot.spice"), encoding="ascii") as f:
        top = top_level(f.read(), os.path.join(ROOT, "build", "seq.spice"))
    with open(deck, encoding="ascii") as f:
        body = f.read().split("\n")
    kit_cells = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                             "sg13g2_stdcell.spice")
    lines = [body[0], f'.include "{header}"', f'.include "{netlist}"', f'.include "{kit_cells}"', top]
    for line in body[1:]:
        if re.match(r"\s*\.include\s+\S*bierot\.spice", line, re.I):
            continue
        if re.match(r"\s*\.include\s+common\.spice", line, re.I):
            line = f'.include "{os.path.join(HERE, "common.spice")}"'
        lines.append(line)
    return "\n".join(lines)


def step_deck(header, netlist):
    """benches/step.sp on the corner's netlist."""
    return whole_filter_deck(os.path.join(HERE, "step.sp"), header, netlist)


def transistor_f3db(folder, header, netlist):
    """f-3dB of the whole filter's step on transistors, by benches/step_post.py."""
    # Import here: benches/wave.py shares its name with a standard module.
    import step_post
    import wave
    deck = os.path.join(folder, "agree_step.sp")
    with open(deck, "w", encoding="ascii") as f:
        f.write(step_deck(header, netlist))
    model_bench.log("ngspice step (whole filter)")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=3000)
    output = done.stdout + done.stderr
    with open(os.path.join(folder, "agree_step.log"), "w", encoding="ascii", errors="replace") as f:
        f.write(output)
    errors = model_bench.log_errors(output)
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice step failed (exit {done.returncode}): {'; '.join(errors[:3])}")
    try:
        data = wave.read_wrdata(os.path.join(folder, "step.dat"))
        figures = step_post.analyse_step(data.t, data.diff("inp", "inn"), data.diff("outp", "outn"), STEP_AT)
    except wave.PostError as err:
        raise BenchError(f"step: {err}") from None
    return figures["f3db"] / 1e6


def error_pct(model_mhz, transistor_mhz):
    """The model's f-3dB error against the transistors', in percent, signed."""
    if not (transistor_mhz > 0 and math.isfinite(model_mhz)):
        raise BenchError(f"f-3dB of {model_mhz} MHz against {transistor_mhz} MHz")
    return 100 * (model_mhz - transistor_mhz) / transistor_mhz


def main():
    try:
        folder, header, netlist, corner = model_bench.environment()
        _, params = model_bench.parameters(folder, header, netlist, corner)
        path = model_bench.save(folder, params)
        import model
        model_bench.log("model figures")
        model_mhz = model.figures(model.load(path))["f3db_mhz"]
        transistor_mhz = transistor_f3db(folder, header, netlist)
        signed = error_pct(model_mhz, transistor_mhz)
    except (BenchError, OSError, ValueError, subprocess.TimeoutExpired) as err:
        print(f"agree_bench: error: {err}", file=sys.stderr)
        return 1
    print(f"f3_model_mhz = {model_mhz:.6g}")
    print(f"f3_transistor_mhz = {transistor_mhz:.6g}")
    print(f"f3_error_signed_pct = {signed:.6g}")
    print(f"f3_error_pct = {abs(signed):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
