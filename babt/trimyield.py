import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from babt import model
from babt.model import BITS, CODES, ModelError
from babt.trim import VIN, TrimError, search

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/babt.toml"
OUT = ROOT / "build" / "yield"
REPORT = ROOT / "doc" / "yield.rst"
CORNERS = ("tt", "ss_cold", "ff_hot", "fs_hot")
TRIM_CORNER = "tt"  # the tester trims at 25 C and 1.8 V
DIES = 1000
MISMATCH_SAMPLES = 20
SEED = 1
LIMIT_MV = 3.0
FIGURE = re.compile(r"^(code0_mv|code31_mv|step_mv) = (\S+)$")


class YieldError(RuntimeError):
    """A run or a record that the yield needs is missing or garbled."""


# RUNS

def simulate(bench, corner, out, samples=None):
    """signoff sim of one bench at one corner into its own folder."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)]
    if samples is not None:
        command += ["--samples", str(samples)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise YieldError(f"{' '.join(command)} exited with {done.returncode}: {done.stderr.strip()[-300:]}")


def one_file(folder, pattern):
    found = sorted(folder.glob(pattern))
    if len(found) != 1:
        raise YieldError(f"{folder} holds {len(found)} files matching {pattern}, not one")
    return found[0]


def read_record(path):
    """The model bench's record of one corner."""
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise YieldError(f"{path}: {error}") from None


def corner_model(record):
    """The model of offset against code in a record, on the core taken at 0.6 V."""
    try:
        level = next(level for level in record["cores"] if level["vin"] == VIN)
        reference = model.Core(tuple(map(tuple, level["conductance"])), tuple(level["input_conductance"]))
        return model.Offset(reference, record["reference_offset_v"], tuple(record["bit_currents_a"]))
    except (StopIteration, KeyError, TypeError) as error:
        raise YieldError(f"the model record lacks {str(error) or f'a core at {VIN} V'}") from None


def sample_figures(text):
    """{code0_mv, code31_mv, step_mv} printed by one trim-bench sample."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise YieldError(f"a trim sample printed {line.strip()!r}") from None
    if set(found) != {"code0_mv", "code31_mv", "step_mv"} or not all(map(math.isfinite, found.values())):
        raise YieldError(f"a trim sample printed {found}, not the three range figures")
    return found


# MISMATCH TERMS
# The trim bench's mismatch samples give the spread of the pad offset at mid-range, and the spread of the
# step. A full-scale step sums 31 units, so one unit's spread is the step's times sqrt(31), and bit k
# of 2^k units spreads by that over sqrt(2^k).

def mismatch_terms(samples, nominal_curve):
    if len(samples) < 2:
        raise YieldError(f"{len(samples)} mismatch samples, fewer than 2")
    middle = np.array([(s["code0_mv"] + s["code31_mv"]) / 2 for s in samples]) * 1e-3
    steps = np.array([s["step_mv"] for s in samples])
    nominal_middle = (nominal_curve[0] + nominal_curve[-1]) / 2
    return {"offset_sigma_v": float(np.sqrt(np.mean((middle - nominal_middle) ** 2))),
            "unit_sigma": float(np.std(steps, ddof=1) / np.mean(steps) * math.sqrt(CODES - 1))}


# DIES

def draw(terms, dies=DIES, seed=SEED):
    """(mismatch volts, unit errors of each bit) of every die, from one seeded generator."""
    generator = np.random.default_rng(seed)
    offsets = generator.normal(0.0, terms["offset_sigma_v"], dies)
    errors = generator.normal(0.0, 1.0, (dies, BITS)) * terms["unit_sigma"] / np.sqrt(2.0 ** np.arange(BITS))
    return offsets, errors


def trim_dies(models, offsets, errors, trim_corner=TRIM_CORNER):
    """{corner: |trimmed offset| (V) of every die that the tester's procedure trims}, and {reason: dies} of
    the dies that it refuses. The procedure reads the tt model as it reads a pad."""
    trimmed = {corner: [] for corner in models}
    refused = {}
    for offset, unit_errors in zip(offsets, errors):
        curve = models[trim_corner].curve_v(offset, tuple(unit_errors))
        try:
            code, _ = search(lambda codes: {c: VIN + curve[c] for c in codes}, VIN)
        except TrimError as error:
            reason = "outside the trim range" if "outside the trim range" in str(error) else str(error).split(":")[0]
            refused[reason] = refused.get(reason, 0) + 1
            continue
        for corner, corner_offset in models.items():
            trimmed[corner].append(abs(corner_offset.offset_v(code, offset, tuple(unit_errors))))
    return {corner: np.array(values) for corner, values in trimmed.items()}, refused


def summary(values, limit=LIMIT_MV * 1e-3):
    return {"mean_mv": float(np.mean(values) * 1e3), "p99_mv": float(np.percentile(values, 99) * 1e3),
            "max_mv": float(np.max(values) * 1e3), "over_limit": int(np.sum(values > limit))}


# REPORT

def report(terms, results, refused, dies=DIES):
    lines = [
        "Trimmed offset of 1,000 dies by the model",
        "=========================================",
        "",
        "Generated by ``make yield`` (babt/trimyield.py); edit the script, not this file.",
        "",
        f"We draw {dies} dies through the model of offset against code, with seed {SEED}. Each corner's model comes",
        "from ``signoff sim signoff/babt.toml model`` at that corner, on the extracted core. The mismatch terms come",
        f"from {MISMATCH_SAMPLES} mismatch samples of the trim bench at tt: the spread of the pad offset at mid-range is",
        f"{terms['offset_sigma_v'] * 1e3:.3f} mV and the spread of one DAC unit is {terms['unit_sigma'] * 100:.2f} %.",
        "Each die is trimmed by the tester's procedure reading the tt model (25 C, 1.8 V), and the code that it",
        "picks is then read in every corner's model with the same mismatch. A die keeps its input-referred",
        "mismatch in volts at every corner. The model assumes this, and no transistor run has tested it.",
        "",
        f"The procedure refused {sum(refused.values())} of {dies} dies"
        + (": " + ", ".join(f"{count} {reason}" for reason, count in sorted(refused.items())) if refused else "")
        + f". The table holds the {dies - sum(refused.values())} that it trimmed.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Mean (mV)",
        "     - 99th percentile (mV)",
        "     - Worst (mV)",
        f"     - Over {LIMIT_MV:g} mV",
    ]
    for corner, values in results.items():
        figures = summary(values)
        lines += [f"   * - {corner}", f"     - {figures['mean_mv']:.3f}", f"     - {figures['p99_mv']:.3f}",
                  f"     - {figures['max_mv']:.3f}", f"     - {figures['over_limit']}"]
    return "\n".join(lines) + "\n"


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        folder = OUT / "model"
        simulate("model", ",".join(CORNERS), folder)
        models = {corner: corner_model(read_record(one_file(folder, f"spec/model/{corner}/model.json")))
                  for corner in CORNERS}
        trim_folder = OUT / "trim"
        simulate("trim", TRIM_CORNER, trim_folder, MISMATCH_SAMPLES)
        logs = sorted(trim_folder.glob(f"spec/trim/{TRIM_CORNER}_sample_*/command.log"))
        if len(logs) != MISMATCH_SAMPLES:
            raise YieldError(f"{len(logs)} trim samples in {trim_folder}, not {MISMATCH_SAMPLES}")
        terms = mismatch_terms([sample_figures(log.read_text()) for log in logs], models[TRIM_CORNER].curve_v())
        results, refused = trim_dies(models, *draw(terms))
    except (YieldError, ModelError, OSError) as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1
    REPORT.write_text(report(terms, results, refused))
    print(REPORT.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
