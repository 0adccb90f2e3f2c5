import json
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from babt import measure, model
from babt.kit import KitError
from babt.model import BITS, CODES, REFERENCE_CODE, ModelError
from babt.ngspice import NgspiceError, Session
from babt.trimbench import (BenchError, TrimBench, alter_sources, check_sources_alone, corner_from_environment, deck,
                            parameter_sources, read_deck)

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "benches" / "model_core.spice"
PATH = ROOT / "benches" / "model_path.spice"
TRIM_PATH = ROOT / "benches" / "trim.spice"

VIN = 0.6
LEVELS = (0.3, 0.375, 0.45, 0.525, 0.6, 0.675, 0.75)  # input levels of the gain error, volts, 75 mV apart
STEP = 1e-3  # volts, each side of a central difference
FORCED_TOLERANCE = 20e-9  # amperes into a forcing source at the free operating point
NOISE_FREQUENCY = 1e3  # hertz, where the densities are read
SOURCE_OHMS = 10e3

FORCED = {"ia": "xcore.ia", "ib": "xcore.ib", "out": "out"}
FORCING = {"ia": "vfa", "ib": "vfb", "out": "vfo"}
PARAMETER = {"ia": "via", "ib": "vib", "out": "vout"}
FORCED_SAVED = [f"i({source})" for source in FORCING.values()]
GROUPS = ("pair", "cascodes", "mirror", "shifts", "dac", "core_rest", "bias", "source")


# CORE DEVICES

def flatten(definitions, name, prefix="", nets=None, path=""):
    """(instance path, device, terminal nets) of every kit device under subcircuit `name`. Nets local to a
    level below the core are named with their instances joined by '_', as the extraction names them."""
    ports, body = definitions[name]
    nets = nets or {port: port for port in ports}
    devices = []
    for line in body:
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        plain = [word for word in words if "=" not in word]
        instance, terminals, cell = plain[0].lower(), plain[1:-1], plain[-1].lower()
        mapped = [nets.get(net.lower(), f"{prefix}{net.lower()}") for net in terminals]
        here = f"{path}{instance}"
        if cell in definitions:
            inner = dict(zip(definitions[cell][0], mapped))
            devices += flatten(definitions, cell, f"{prefix}{instance}_", inner, f"{here}.")
        else:
            devices.append((here, cell, mapped))
    return devices


def definitions_of(lines):
    """{subcircuit: (ports, body lines)} of the netlist, names in lower case."""
    found, current = {}, None
    for line in lines:
        words = line.lower().split()
        if words[:1] == [".subckt"]:
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[:1] == [".ends"]:
            current = None
        elif current:
            found[current][1].append(line)
    return found


def group_of(cell, nets):
    """The noise group of one core device from its kit cell and terminal nets."""
    if "fet" not in cell:
        return "core_rest"
    drain, gate, source = nets[:3]
    if any(net.startswith("xdac_") for net in nets[:3]):
        return "dac"
    if gate in ("inp", "fb"):
        return "pair"
    if gate == "xbuf_y" and drain in ("ia", "ib"):
        return "cascodes"
    if gate == "xbuf_g" and drain in ("ia", "ib"):
        return "mirror"
    if drain in ("xbuf_g", "xbuf_g5"):
        return "shifts"
    return "core_rest"


def core_groups(netlist):
    """{instance path under xcore: group} for the core that the netlist defines."""
    definitions = definitions_of(read_deck(netlist))
    if "babt_core" not in definitions:
        raise BenchError(f"{netlist} defines no babt_core")
    devices = flatten(definitions, "babt_core")
    groups = {f"xcore.{path}": group_of(cell, nets) for path, cell, nets in devices}
    found = set(groups.values())
    for needed in ("pair", "cascodes", "mirror", "shifts", "dac"):
        if needed not in found:
            raise BenchError(f"no device of the core's {needed} was recognised in {netlist}")
    return groups


# MOS vectors read onoise.m.PATH.MODEL.PART and resistors onoise_r.PATH.NAME_PART
NOISE_NAME = re.compile(r"^onoise[._](?:[a-z]\.)?(.+)$")


def device_totals(vectors):
    """The vectors that are a device's whole noise, not one of its parts (.id, .1overf, _thermal ...)."""
    present = set(vectors)
    totals = []
    for name in vectors:
        stems = [name[:i] for i, letter in enumerate(name) if letter in "._" and name[:i] in present]
        if not stems:
            totals.append(name)
    return totals


def device_group(vector, groups):
    """The group of a noise vector's device, from the longest instance path that holds it."""
    match = NOISE_NAME.match(vector)
    if not match:
        raise BenchError(f"{vector} is not a device's noise vector")
    name = match[1]
    if name == "rsrc":
        return "source"
    if name.startswith("xbias.") or name.startswith("xnref") or name.startswith("xnsink"):
        return "bias"
    parts = name.split(".")
    for end in range(len(parts), 1, -1):
        path = ".".join(parts[:end])
        if path in groups:
            return groups[path]
    raise BenchError(f"{vector} names no device of the core's netlist")


# BLOCK RUNS

def latest_plot(spice, kind):
    """The name of the newest plot of a kind, e.g. 'Integrated Noise', from setplot's listing.
    ngspice numbers plots across kinds, so the name can't be assumed."""
    for line in spice.command("setplot"):
        match = re.match(r"\s*(?:Current\s+)?(\w+)\s+.*\(([^()]*)\)\s*$", line)
        if match and match[2] == kind:
            return match[1]
    raise BenchError(f"ngspice holds no plot of {kind}")


class Block:
    """The bias and core alone, or with ia, ib and out held by sources."""

    def __init__(self, spice, corner, forced):
        self.spice = spice
        # .noise saves nothing under a .save card, so the free block keeps every vector
        lines = ["* BABT model block", *deck(corner["header"], corner["netlist"], BLOCK)[1:-1]]
        if forced:
            lines += [f".save {' '.join(FORCED_SAVED)}", ".param via=0 vib=0 vout=0"] + [
                f"{FORCING[node]} {FORCED[node]} 0 {{{PARAMETER[node]}}}" for node in model.NODES]
        (corner["folder"] / f"model_{'forced' if forced else 'block'}.sp").write_text("\n".join(lines) + "\n.end\n")
        self.sources = parameter_sources(lines)
        self.values = dict(corner["supplies"])
        check_sources_alone(lines, ["vin", *PARAMETER.values(), *(f"code{k}" for k in range(BITS))])
        spice.command("set num_threads=1")
        spice.circuit(lines)

    def operate(self, values):
        """An operating point from scratch with the sources altered to the values, as a fresh load would give."""
        self.values |= values
        alter_sources(self.spice, self.sources, self.values)
        self.spice.command("op")

    def code_values(self, code):
        return {f"code{k}": model.bit(code, k) for k in range(BITS)}

    def free_point(self, vin, code=REFERENCE_CODE):
        self.operate({"vin": vin, **self.code_values(code)})
        return {node: self.spice.value(f"v({FORCED[node]})") for node in model.NODES}

    def currents(self, values):
        self.operate(values)
        return np.array([self.spice.value(f"i({FORCING[node]})") for node in model.NODES])

    def core_at(self, vin, point):
        """The conductances at one input level, by central differences about the free operating point."""
        base = {"vin": vin, **self.code_values(REFERENCE_CODE), **{PARAMETER[n]: point[n] for n in model.NODES}}
        residual = self.currents(base)
        if np.any(np.abs(residual) > FORCED_TOLERANCE):
            raise BenchError(f"the forcing sources carry {residual} A at the free operating point, so they are not "
                             "on the core's nodes")
        columns = []
        for name in [PARAMETER[n] for n in model.NODES] + ["vin"]:
            up = self.currents({**base, name: base[name] + STEP})
            down = self.currents({**base, name: base[name] - STEP})
            columns.append((up - down) / (2 * STEP))
        self.currents(base)
        matrix = np.array(columns[:3]).T
        return model.Core(tuple(map(tuple, matrix)), tuple(columns[3])), base

    def bit_currents(self, base):
        """The size of each bit's current, from the change at ia and ib when the bit alone changes."""
        reference = self.currents(base)
        sizes = []
        for k in range(BITS):
            code = REFERENCE_CODE ^ (1 << k)
            moved = self.currents({**base, **self.code_values(code)}) - reference
            sizes.append((abs(moved[0]) + abs(moved[1])) / 2)
        self.currents(base)
        return tuple(sizes)

    def noise_groups(self, groups, kelvin):
        """{group: NoiseGroup} referred to the input, from the free block's .noise at 0.6 V."""
        self.free_point(VIN)
        self.spice.command("option sparse")  # KLU aborts .noise
        self.spice.command(f"noise v(out) vsrc dec 1 {NOISE_FREQUENCY:g} {10 * NOISE_FREQUENCY:g} 1")
        spectra = latest_plot(self.spice, "Noise Spectral Density Curves")
        self.spice.command(f"setplot {spectra}")
        names = [line.split(":")[0].strip() for line in self.spice.command("display")]
        vectors = [name for name in names if NOISE_NAME.match(name) and name != "onoise_spectrum"]
        if not vectors:
            raise BenchError("the block's .noise gave no device vectors")
        gain = self.spice.vector(f"{spectra}.onoise_spectrum")[0] / self.spice.vector(f"{spectra}.inoise_spectrum")[0]
        totals = device_totals(vectors)
        white = dict.fromkeys(GROUPS, 0.0)
        flicker = dict.fromkeys(GROUPS, 0.0)
        for name in sorted(totals):
            total = self.spice.vector(f"{spectra}.{name}")[0] / gain
            flicker_names = [f"{name}{separator}1overf" for separator in "._" if f"{name}{separator}1overf" in vectors]
            one_over_f = self.spice.vector(f"{spectra}.{flicker_names[0]}")[0] / gain if flicker_names else 0.0
            group = device_group(name, groups)
            flicker[group] += one_over_f ** 2 * NOISE_FREQUENCY
            white[group] += max(total ** 2 - one_over_f ** 2, 0.0)
        measured_source = white["source"]
        found = {group: model.NoiseGroup(white[group], flicker[group]) for group in GROUPS}
        found["source"] = model.resistor_noise(SOURCE_OHMS, kelvin)
        return found, measured_source


# WHOLE PATH

def pad_curve(header, netlist, corner, folder):
    """Vpad - Vin (V) at every code, 0.6 V on channel 3, at the corner's supplies and temperature."""
    lines = deck(header, netlist, TRIM_PATH)
    (folder / "model_codes.sp").write_text("\n".join(lines) + "\n.end\n")
    spice = Session()
    try:
        bench = TrimBench(spice, lines)
        return [bench.operate(code, corner["supplies"], corner["temp"]) - VIN for code in range(CODES)], bench
    finally:
        (folder / "model_codes.log").write_text("\n".join(spice.log) + "\n")
        spice.close()


def path_figures(header, netlist, folder):
    """The transistors' gain error (a fraction, from the ramp) and input noise (V RMS) of the whole path."""
    # .noise saves nothing under a .save card, so the ramp's vectors are chosen by command
    lines = deck(header, netlist, PATH)[:-1]
    (folder / "model_path.sp").write_text("\n".join(lines) + "\n.end\n")
    spice = Session()
    try:
        spice.command("set num_threads=1")
        spice.circuit(lines)
        spice.command("option sparse")  # KLU aborts .noise
        spice.command(f"noise v(pad) vch3 dec 20 {model.NOISE_BAND[0]:g} {model.NOISE_BAND[1]:g} 1")
        noise = spice.value(f"{latest_plot(spice, 'Integrated Noise')}.inoise_total")
        spice.command("save v(src3) v(pad)")
        spice.command("tran 1u 462u 10u 1u")
        spice.command("linearize v(src3) v(pad)")
        vin, pad = spice.vector("v(src3)"), spice.vector("v(pad)")
        return measure.gain_error_rms(vin, pad, LEVELS[0], LEVELS[-1]), noise
    finally:
        (folder / "model_path.log").write_text("\n".join(spice.log) + "\n")
        spice.close()


# BENCH

def block_parameters(corner):
    groups = core_groups(corner["netlist"])
    folder = corner["folder"]
    with Session() as spice:
        try:
            block = Block(spice, corner, forced=False)
            points = {vin: block.free_point(vin) for vin in LEVELS}
            noise, measured_source = block.noise_groups(groups, corner["temp"] + 273.15)
        finally:
            (folder / "model_block.log").write_text("\n".join(spice.log) + "\n")
    with Session() as spice:
        try:
            block = Block(spice, corner, forced=True)
            cores = []
            for vin in LEVELS:
                core, base = block.core_at(vin, points[vin])
                cores.append(core)
                if vin == VIN:
                    reference, currents = core, block.bit_currents(base)
        finally:
            (folder / "model_forced.log").write_text("\n".join(spice.log) + "\n")
    offset = model.Offset(reference, points[VIN]["out"] - VIN, currents)
    return offset, cores, noise, measured_source


def record(offset, cores, noise, measured, levels=LEVELS):
    """The model's parameters and the transistors' readings, for the yield run and the datasheet."""
    return {
        "reference_code": REFERENCE_CODE, "reference_offset_v": offset.reference_offset_v,
        "bit_currents_a": list(offset.bit_currents_a),
        "cores": [{"vin": vin, "conductance": [list(row) for row in core.conductance],
                   "input_conductance": list(core.input_conductance)} for vin, core in zip(levels, cores)],
        "noise": {name: [group.white_v2_hz, group.flicker_v2] for name, group in noise.items()},
        "transistors": measured}


def main():
    start = time.process_time()
    try:
        corner = corner_from_environment()
        offset, cores, noise, measured_source = block_parameters(corner)
        stages = [time.process_time()]
        predicted = offset.curve_v()
        measured, bench = pad_curve(corner["header"], corner["netlist"], corner, corner["folder"])
        stages.append(time.process_time())
        worst_code, error = model.worst_difference(predicted, measured)
        path_gain_error, path_noise = path_figures(corner["header"], corner["netlist"], corner["folder"])
        stages.append(time.process_time())
        model_gain_error = model.gain_error(dict(zip(LEVELS, cores)))
        model_noise = model.noise_rms(noise)
        (corner["folder"] / "model.json").write_text(json.dumps(record(
            offset, cores, noise, {"offset_v": measured, "gain_error": path_gain_error, "noise_vrms": path_noise}),
            indent=1) + "\n")
    except (BenchError, KitError, NgspiceError, ModelError, measure.MeasureError, OSError) as error:
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(f"offset_error_mv = {error * 1e3:.6g}")
    print(f"worst_code = {worst_code}")
    print(f"model_step_mv = {(predicted[-1] - predicted[0]) / (CODES - 1) * 1e3:.6g}")
    print(f"step_mv = {(measured[-1] - measured[0]) / (CODES - 1) * 1e3:.6g}")
    print(f"model_gain_error_pct = {model_gain_error * 100:.6g}")
    print(f"gain_error_pct = {path_gain_error * 100:.6g}")
    print(f"model_noise_uvrms = {model_noise * 1e6:.6g}")
    print(f"noise_uvrms = {path_noise * 1e6:.6g}")
    print(f"{corner['name']}: codes 0 .. 31, model against transistors (mV): " + ", ".join(
        f"{c}: {p * 1e3:+.3f}/{m * 1e3:+.3f}" for c, (p, m) in enumerate(zip(predicted, measured))), file=sys.stderr)
    print(f"source density {math.sqrt(measured_source) * 1e9:.3f} nV/rtHz read, "
          f"{math.sqrt(noise['source'].white_v2_hz) * 1e9:.3f} from 4kTR; {bench.fallbacks} transient fallbacks; "
          f"{time.process_time() - start:.1f} s CPU (blocks {stages[0] - start:.1f}, codes {stages[1] - stages[0]:.1f}, "
          f"path {stages[2] - stages[1]:.1f})", file=sys.stderr)
    for name, group in noise.items():
        print(f"{name}: white {math.sqrt(group.white_v2_hz) * 1e9:.3f} nV/rtHz, flicker {math.sqrt(group.flicker_v2) * 1e9:.1f} "
              "nV at 1 Hz", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
