import argparse
import os
import sys
from pathlib import Path

from . import spice
from .cells import integrator, ota, reset_switch, schematic, trim_bank
from .primitives import current_mirror, input_pair
from .primitives.cells import render_schematic
from .sizing.first_cells import CURRENT_MIRROR, INPUT_PAIR
from .sizing.opamp import BAND
from .sizing.switches import RESET_SWITCH, TRIM_SWITCH

BENCHES = ("loop", "supply", "noise", "step", "mismatch")
IBIAS_A = 1.5e-6
DC_STEP = 20e-6                 # V each side of the balance point, open-loop slope
EDGE = 10e-9                    # s, source edges and twice the time step
# M6's current on the schematic; sign-off's copy of the step deck leaves it out, because
# extraction renames the devices
M6_CURRENT = {"name": "m6_min_a", "vector": "@m.xdut.xamp.xm6.msky130_fd_pr__pfet_01v8[id]"}
# cells whose schematics a deck run outside sign-off includes
CELLS = ("input_pair", "current_mirror", "ota", "reset_switch", "trim_bank", "integrator")


def step_times(ts):
    """Reset release, ramp and DAC pulses, in periods of the modulator's clock."""
    return {
        "release": ts / 2, "ramp": ts, "ramp_end": 3 * ts, "slope": (1.25 * ts, 2.75 * ts), "stop": 11.25 * ts,
    }


def mismatch_limits(limits=spice.LIMITS):
    try:
        return dict(spice.spec_row("mismatch_yield", limits)["at"])
    except KeyError:
        raise spice.SpiceError(f"the mismatch_yield row of {limits} has no limits") from None


def values(table=None):
    table = table or integrator.values()
    ts = table["ts"]
    return {
        "trim": table["trim"],
        "r1_ohms": table["trim"]["ohms"][table["trim"]["nominal"]],     # the step deck's slope, nominal code
        "c1": table["c1"],
        "c1_farads": table["c1_drawn"],
        "r2_length": table["r2_length"],
        "rff1_length": table["rff1_length"],
        "wiring_c": table["load"][1],
        "ibias": IBIAS_A,
        "band": BAND,
        "dc_step": DC_STEP,
        "ts": ts,
        "tau": ts / 10,
        "dac_peak": table["dac_peak"],
        "step_v": table["vref"] / 2,
        "edge": EDGE,
        "times": step_times(ts),
        "pulses": [{"start": 4 * ts, "sign": 1}, {"start": 8 * ts, "sign": -1}],
        "probes": [],
        "limits": mismatch_limits(),
    }


def render(name, header="", table=None, **overrides):
    """A bench deck. Sign-off's copy has no header; a deck run alone gets models, corner and cells."""
    if name not in BENCHES:
        raise ValueError(f"no bench named {name}; the benches are {', '.join(BENCHES)}")
    return schematic.render(f"benches/{name}.sp.j2", header=header, **dict(values(table), **overrides))


def schematics(table=None):
    """Every cell's schematic, without drawing a layout."""
    table = table or integrator.values()
    return {
        "input_pair": render_schematic(input_pair.CELL, input_pair.PINS, input_pair.devices(INPUT_PAIR)),
        "current_mirror": render_schematic(current_mirror.CELL, current_mirror.PINS, current_mirror.devices(CURRENT_MIRROR)),
        "ota": ota.netlist(ota.load_record()),
        "reset_switch": reset_switch.netlist(RESET_SWITCH),
        "trim_bank": trim_bank.netlist(table["trim"]["record"], TRIM_SWITCH, table["r1_ohms"]),
        "integrator": integrator.netlist(table),
    }


def alone(name, corner, folder, kit_root=None, mismatch=False, **parameters):
    """A bench deck that runs outside sign-off at one of the specification's corners, its cells
    written beside it. The step deck also prints M6's least current here, on the schematic."""
    kit_root = kit_root or Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = integrator.values()
    includes = []
    for cell, text in schematics(table).items():
        path = folder / f"{cell}.spice"
        path.write_text(text)
        includes.append(f".include {path.resolve()}")
    header = spice.header(spice.corners()[corner], kit_root, mismatch) + "\n".join(includes)
    parameters.setdefault("probes", [M6_CURRENT] if name == "step" else [])
    return render(name, header=header, table=table, **parameters)


def run_alone(name, corner, folder, **parameters):
    """Run a bench outside sign-off; returns the log."""
    return spice.run(alone(name, corner, folder, **parameters), folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lualoopcells.benches", description="Run one bench on the schematics, outside sign-off.")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--ibias", type=float, default=IBIAS_A)
    parser.add_argument("--folder", default="build/bench_runs")
    options = parser.parse_args(argv)
    try:
        log = run_alone(options.bench, options.corner, Path(options.folder) / f"{options.bench}_{options.corner}",
                        ibias=options.ibias)
    except (spice.SpiceError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in log.splitlines():
        if spice.VALUE.match(line):
            print(line.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main())


def write(out_dir, table=None):
    table = table or integrator.values()
    folder = Path(out_dir) / "benches"
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in BENCHES:
        path = folder / f"{name}.sp"
        path.write_text(render(name, table=table))
        paths.append(path)
    return paths
