import argparse
import math
import re
import sys
from pathlib import Path

from . import kit, netlist, spice
from .cells import integrator, ota, reset_switch, trim_bank
from .primitives import current_mirror, input_pair
from .primitives.cells import render_schematic
from .sizing.first_cells import CURRENT_MIRROR, INPUT_PAIR
from .sizing.opamp import record as opamp_record
from .sizing.opamp.rules import BAND, SWING
from .sizing.switches import RESET_SWITCH, TRIM_SWITCH

BENCHES = ("loop", "supply", "noise", "step", "mismatch", "startup", "reset")
IBIAS_A = 1.5e-6
# Half to twice nominal takes in the specification's 1.2 to 1.8 uA with room to explore, and
# refuses a bias typed in the wrong unit. Further out the op-amp is no longer the one its sizing
# describes. The loop bench gives 14 to 24 deg of phase margin at 5 uA, and the step bench has
# M6 nearly off through the DAC pulse at 0.5 uA at the fast corner.
IBIAS_RANGE_A = (IBIAS_A / 2, 2 * IBIAS_A)
DC_STEP = 20e-6                 # V each side of the balance point, open-loop slope
EDGE = 10e-9                    # s, source edges and twice the time step
# start-up bench: supply ramp, the time then given to settle, and the largest time step
STARTUP = {"ramp": 10e-6, "settle": 50e-6, "step": 20e-9}
# reset bench: delay and edge of reset, its driver's resistance, the largest time step, and the
# conductance that holds the output at its start level until the transient begins
RESET = {"delay": 20e-9, "edge": 2e-9, "drive_ohms": 2e3, "step": 2e-9, "hold_siemens": 1e-3}
# Probes of the step deck's devices on the schematic, each the least of its trace over the step and
# the DAC pulses. Sign-off's copy leaves them out, because extraction renames the devices.
M6_CURRENT = {"name": "m6_min_a", "vectors": ["@m.xdut.xamp.xm6.msky130_fd_pr__pfet_01v8[id]"],
              "trace": "@m.xdut.xamp.xm6.msky130_fd_pr__pfet_01v8[id]"}
# cells whose schematics a deck run outside sign-off includes
CELLS = ("input_pair", "current_mirror", "ota", "reset_switch", "trim_bank", "integrator")
# what the benches read of the integrator's table
TABLE_KEYS = ("trim", "r1_ohms", "c1", "c1_drawn", "r2_length", "rff1_length", "load", "dac_peak", "ts", "vref")

# UNITS OF THE PRINTED FIGURES
# A key that starts with an underscore is a suffix. Ratios, codes and flags have the unit 1.
UNITS = {
    "_db": "dB", "_hz": "Hz", "_deg": "deg", "_a": "A", "_v": "V", "_ohms": "ohm",
    "_gap": "1", "_error": "1", "_code": "1", "_pass": "1",
    "vin_rms_v_devices": "V",
    "ramp_start": "V", "ramp_stop": "V",
    "before": "V", "end": "V", "second": "V", "third": "V",     # out around each DAC pulse, numbered by pulse
}


class BenchError(spice.SpiceError):
    pass


def step_times(ts):
    """Reset release, ramp and DAC pulses, in periods of the modulator's clock."""
    return {
        "release": ts / 2, "ramp": ts, "ramp_end": 3 * ts, "slope": (1.25 * ts, 2.75 * ts), "stop": 11.25 * ts,
    }


def reset_times(ts, after=None):
    """The reset bench's edges and run, and the two ends of the swing that it resets from. The
    output is read one period after reset starts to rise, or after the time given."""
    measure = RESET["delay"] + (ts if after is None else after)
    return dict(RESET, measure=measure, stop=measure + 5 * RESET["edge"],
                sides=[{"name": "high", "offset": SWING}, {"name": "low", "offset": -SWING}])


def mismatch_limits(limits=spice.LIMITS):
    try:
        return dict(spice.spec_row("mismatch_yield", limits)["at"])
    except KeyError:
        raise spice.SpiceError(f"the mismatch_yield row of {limits} has no limits") from None


def integrator_table(table=None):
    """The integrator's table, built when none is given. A caller's table must hold every key."""
    if table is None:
        return integrator.values()
    missing = [key for key in TABLE_KEYS if key not in table]
    if missing:
        raise BenchError(f"the integrator table has no {', '.join(missing)}")
    return table


def values(table=None):
    table = integrator_table(table)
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
        "startup": STARTUP,
        "reset": reset_times(ts),
        "limits": mismatch_limits(),
    }


def nulling_probes(model):
    """Mz's least overdrive and least margin to saturation, for its model in the op-amp's record."""
    device = f"@m.xdut.xamp.xmz.m{model}"
    vgs, vth, vds = (f"{device}[{name}]" for name in ("vgs", "vth", "vds"))
    return [{"name": "mz_overdrive_min_v", "vectors": [vgs, vth], "trace": f"{vgs} - {vth}"},
            {"name": "mz_triode_margin_min_v", "vectors": [vgs, vth, vds], "trace": f"{vgs} - {vth} - abs({vds})"}]


def step_probes():
    return [M6_CURRENT, *nulling_probes(opamp_record.check(opamp_record.load_record())["nulling"][0])]


def check_bench(name):
    if name not in BENCHES:
        raise ValueError(f"no bench named {name}; the benches are {', '.join(BENCHES)}")


def render(name, header="", table=None, **overrides):
    """A bench deck. Sign-off's copy has no header; a deck run alone gets models, corner and cells."""
    check_bench(name)
    return netlist.render(f"benches/{name}.sp.j2", header=header, **dict(values(table), **overrides))


# cell: its schematic, from the integrator's table
SCHEMATICS = {
    "input_pair": lambda table: render_schematic(input_pair.CELL, input_pair.PINS, input_pair.devices(INPUT_PAIR)),
    "current_mirror": lambda table: render_schematic(current_mirror.CELL, current_mirror.PINS,
                                                     current_mirror.devices(CURRENT_MIRROR)),
    "ota": lambda table: ota.netlist(opamp_record.load_record()),
    "reset_switch": lambda table: reset_switch.netlist(RESET_SWITCH),
    "trim_bank": lambda table: trim_bank.netlist(table["trim"]["record"], TRIM_SWITCH, table["r1_ohms"]),
    "integrator": integrator.netlist,
}


def schematics(table=None):
    """Every cell's schematic, without drawing a layout."""
    table = integrator_table(table)
    return {name: make(table) for name, make in SCHEMATICS.items()}


def decks(table=None):
    """Every bench deck as sign-off runs it, by bench."""
    table = integrator_table(table)
    return {name: render(name, table=table) for name in BENCHES}


def write(out_dir, texts):
    """Write rendered bench decks, by bench, into out_dir/benches."""
    folder = Path(out_dir) / "benches"
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in texts.items():
        path = folder / f"{name}.sp"
        path.write_text(text)
        paths.append(path)
    return paths


# RUNS OUTSIDE SIGN-OFF
def corner_named(name):
    corners = spice.corners()
    if name not in corners:
        raise BenchError(f"no corner named {name}; the specification's corners are {', '.join(corners)}")
    return corners[name]


def check_bias(ibias):
    low, high = IBIAS_RANGE_A
    if not low <= ibias <= high:
        raise BenchError(f"ibias {ibias:g} A is outside {low:g} to {high:g} A, half to twice the nominal {IBIAS_A:g} A")
    return ibias


def alone(name, corner, folder, kit_root=None, mismatch=False, **parameters):
    """A bench deck that runs outside sign-off at a corner of the specification, named, or at a
    Corner of one's own, its cells written beside it. The step deck also prints its device probes
    here, on the schematic."""
    check_bench(name)
    corner = corner if isinstance(corner, spice.Corner) else corner_named(corner)
    check_bias(parameters.get("ibias", IBIAS_A))
    kit_root = kit_root or kit.kit_root()

    # Every text is made before the folder is touched, so a refused run writes nothing.
    folder = Path(folder)
    table = integrator.values()
    texts = {folder / f"{cell}.spice": text for cell, text in schematics(table).items()}
    includes = [f".include {path.resolve()}" for path in texts]
    header = spice.header(corner, kit_root, mismatch) + "\n".join(includes)
    parameters.setdefault("probes", step_probes() if name == "step" else [])
    deck = render(name, header=header, table=table, **parameters)

    folder.mkdir(parents=True, exist_ok=True)
    for path, text in texts.items():
        path.write_text(text)
    return deck


def run_alone(name, corner, folder, **parameters):
    """Run a bench outside sign-off; returns the log."""
    return spice.run(alone(name, corner, folder, **parameters), folder)


def run_name(bench, corner, ibias):
    return f"{bench}_{corner}_ibias_{ibias!r}"


# FIGURES WITH UNITS
def unit(name):
    base = name.rstrip("0123456789")
    if base in UNITS:
        return UNITS[base]
    suffix = "_" + base.rpartition("_")[2]
    if "_" in base and suffix in UNITS:
        return UNITS[suffix]
    raise BenchError(f"the figure {name} has no unit")


def printed_names(deck):
    """The figures a deck prints with echo or meas, in its order."""
    return [echoed or measured for echoed, measured in re.findall(r'^(?:echo "(\w+) = |meas \w+ (\w+) )', deck, re.M)]


def figure_lines(log, names):
    """One line per figure: name, value in one format, and unit. Every name must be printed exactly
    once as a finite number."""
    lines = []
    for name in names:
        found = re.findall(rf"^[ \t]*{name}[ \t]*=.*$", log, re.M)
        if len(found) != 1:
            raise BenchError(f"the log prints {name} {len(found)} times, not once")
        match = spice.VALUE.fullmatch(found[0])
        try:
            value = float(match[2])
        except (TypeError, ValueError):
            raise BenchError(f"the log's line {found[0].strip()!r} is garbled") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} = {value} is not finite")
        lines.append(f"{name:<20} = {value:12.5e} {unit(name)}")
    return lines


# COMMAND LINE
def parser(corners):
    described = ", ".join(f"{corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C, res and cap {corner.passives})"
                          for corner in corners.values())
    low, high = IBIAS_RANGE_A
    command = argparse.ArgumentParser(prog=".venv/bin/python -m lualoopcells.benches",
                                      description="Run one bench on the schematics, outside sign-off.")
    command.add_argument("bench", choices=BENCHES)
    command.add_argument("--corner", default="typical", help=f"corner of the specification: {described} (default: %(default)s)")
    command.add_argument("--ibias", type=float, default=IBIAS_A,
                        help=f"op-amp bias current in A, from {low:g} to {high:g}, half to twice nominal (default: %(default)g)")
    command.add_argument("--folder", default="build/bench_runs",
                        help="where the run folder goes, named by bench, corner and bias (default: %(default)s)")
    return command


def main(argv=None):
    try:
        corners = spice.corners()
    except spice.SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    options = parser(corners).parse_args(argv)
    folder = Path(options.folder) / run_name(options.bench, options.corner, options.ibias)
    try:
        deck = alone(options.bench, options.corner, folder, ibias=options.ibias)
        lines = figure_lines(spice.run(deck, folder), printed_names(deck))
    except (kit.KitError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
