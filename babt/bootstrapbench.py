import sys
from pathlib import Path

from babt.gmid import BOLTZMANN_OVER_Q
from babt.kit import KitError
from babt.modelbench import definitions_of
from babt.ngspice import NgspiceError, Session
from babt.trimbench import (BenchError, alter_sources, check_sources_alone, corner_from_environment, deck,
                            parameter_sources, read_deck)

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "bootstrap.spice"
LEVELS = (0.3, 0.75)  # volts on channel 3, the ends of the input range
CORE = "xdut.xtop.xpath.xcore"


def buffer_prefix(netlist):
    """How the buffer's own nets are named inside the core: xbuf. in the schematic, xbuf_ in the extraction."""
    definitions = definitions_of(read_deck(netlist))
    if "babt_core" not in definitions:
        raise BenchError(f"{netlist} defines no babt_core")
    drawn = "babt_buffer" not in " ".join(definitions["babt_core"][1]).lower()
    return f"{CORE}.xbuf_" if drawn else f"{CORE}.xbuf."


def pair_vds(volts, prefix):
    """The smaller drain-source voltage of the two pair devices, from cs to dinp and to dfb."""
    return min(volts[f"{prefix}cs"] - volts[f"{prefix}dinp"], volts[f"{prefix}cs"] - volts[f"{prefix}dfb"])


def main():
    try:
        corner = corner_from_environment()
        prefix = buffer_prefix(corner["netlist"])
        nodes = [f"{prefix}{net}" for net in ("cs", "dinp", "dfb")]
        lines = deck(corner["header"], corner["netlist"], FIXTURE, [f"v({node})" for node in nodes])
        (corner["folder"] / "bootstrap.sp").write_text("\n".join(lines) + "\n.end\n")
        readings = {}
        with Session() as spice:
            try:
                spice.command("set num_threads=1")
                spice.circuit(lines)
                sources = parameter_sources(lines)
                check_sources_alone(lines, ["vin"])
                for vin in LEVELS:
                    alter_sources(spice, sources, corner["supplies"] | {"vin": vin})
                    spice.command("op")
                    readings[vin] = pair_vds({node: spice.value(f"v({node})") for node in nodes}, prefix)
            finally:
                (corner["folder"] / "bootstrap.log").write_text("\n".join(spice.log) + "\n")
    except (BenchError, KitError, NgspiceError, OSError) as error:
        print(f"bootstrap bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    thermal = BOLTZMANN_OVER_Q * (corner["temp"] + 273.15)
    print(f"pair_vds_ut = {min(readings.values()) / thermal:.6g}")
    print(f"pair_vds_mv = {min(readings.values()) * 1e3:.6g}")
    print(f"{corner['name']}: pair VDS " + ", ".join(f"{v * 1e3:.1f} mV at {vin:g} V" for vin, v in readings.items())
          + f", kT/q {thermal * 1e3:.2f} mV", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
