import argparse
import math
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ... import spice
from ...kit import kit_root
from .checks import checks, failure, limits, worst
from .hand import integrator_load, size
from .lookups import MODELS, look_up
from .record import RECORD, check, load_record
from .rules import BUILD, FAST, OFFSET_SIGMAS, OVERDRIVE_AIM, SETS, SLOW, SWING, SizingError

DEVICES = (("M1, M2", "M1"), ("M3, M4", "M3"), ("M6", "M6"), ("M5", "M5"), ("M7", "M7"), ("M8", "M8"),
           ("MZ", "MZ"), ("M10", "M10"), ("M11", "M11"), ("M12", "M12"), ("M9", "M9"))


# TABLE
def device_row(label, point):
    # Mz carries no current, so its gm/Id means nothing.
    ratio = f"{'-':>11}" if label == "MZ" else f"{point.gm_over_id:11.2f}"
    return (f"  {label:<8}{point.id * 1e6:8.3f}{ratio}{point.gm * 1e6:9.2f}{point.vgs:9.3f}{point.vds:9.3f}"
            f"{point.vdsat:9.3f}")


def replica_rows(sizing):
    rows = []
    for name, ibias in SETS.items():
        replica, gm6 = sizing.replica[name], sizing.points[name]["M6"].gm
        rows += [
            (f"Mz at {ibias * 1e6:g} uA: Rz = 1/gds, Rz gm6", f"{replica.rz / 1e3:.1f} kohm, {replica.rz * gm6:.3f}"),
            ("  VGS - Vth of Mz, V(rep) - V(first)", f"{replica.overdrive:.3f} V, {replica.tracking * 1e3:+.2f} mV"),
            ("  sigma of Mz's gate drive, VGS - Vth", f"{replica.sigma * 1e3:.2f} mV, "
                                                     f"{replica.overdrive_sigmas:.2f} sigma"),
            ("  sigma by pair", ", ".join(f"{pair} {value * 1e3:.2f}" for pair, value in replica.drive.items())
             + " mV"),
            ("  feed and sink headroom, M12 and M9", f"{replica.feed:.3f} V, {replica.sink:.3f} V"),
        ]
    return rows


def corner_table(sizing):
    corner, loop = sizing.corner, sizing.loop
    sized = sizing.points["sized"]
    lines = [f"{corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, res and cap {corner.passives}; "
             f"ibias {SETS['sized'] * 1e6:g} uA, supply current at {SETS['supply'] * 1e6:g} uA",
             f"  {'device':<8}{'Id uA':>8}{'gm/Id 1/V':>11}{'gm uS':>9}{'|VGS| V':>9}{'|VDS| V':>9}{'vdsat V':>9}"]
    lines += [device_row(label, sized[name]) for label, name in DEVICES]
    vcm = corner.vdd / 2
    agreement = ", ".join(f"{name} {ratio:.3f}" for name, ratio in sizing.noise_agreement.items())
    rows = [
        ("nodes", f"n1 = VDD - VSG3 = {sizing.n1:.3f} V, tail = vcm - VGS1 = {sizing.tail:.3f} V"),
        ("pair headroom, VDS of M1", f"{sizing.pair_vds:.3f} V"),
        ("output range", f"{sizing.output_low:.3f} to {sizing.output_high:.3f} V, "
                         f"vcm +/- {SWING:g} V needs {vcm - SWING:.3f} to {vcm + SWING:.3f} V"),
        ("GBW = gm1/(2 pi Cc)", f"{loop.gbw / 1e6:.3f} MHz, Cc {loop.cc * 1e12:.4g} pF at this corner's MiM"),
        ("second pole", f"{loop.second_pole / 1e6:.3f} MHz"),
        ("third pole, Rz with the first-stage node",
         f"{loop.third_pole / 1e6:.1f} MHz, node {loop.first * 1e15:.1f} fF with Mz's "
         f"{sized['MZ'].drain * 1e15:.1f} fF"),
        ("mirror pole, zero an octave above", f"{loop.mirror / 1e6:.1f} MHz"),
        ("zero 1/(Cc (1/gm6 - Rz))", f"{abs(loop.zero) / 1e6:.3f} MHz, {'LHP' if loop.zero < 0 else 'RHP'}"),
        ("feedback factor C1/(C1 + C sum)", f"{loop.beta:.3f}, C1 {sizing.c1 * 1e12:.3f} pF, "
                                            f"C sum {sizing.c_sum * 1e15:.1f} fF"),
        ("C_B at the output", f"{loop.out * 1e12:.3f} pF"),
        ("loaded UGF, phase margin", f"{sizing.ugf / 1e6:.3f} MHz, {sizing.pm:.1f} deg"),
        (f"loaded UGF, phase margin at {SETS['supply'] * 1e6:g} uA", f"{sizing.ugf_high / 1e6:.3f} MHz, "
                                                                 f"{sizing.pm_high:.1f} deg"),
        *replica_rows(sizing),
        ("DC gain", f"{sizing.dc_gain_db:.1f} dB, stages {20 * math.log10(sizing.gain_first):.1f} and "
                    f"{20 * math.log10(sizing.gain_second):.1f} dB"),
        ("systematic offset", f"{sizing.systematic_offset * 1e3:.3f} mV, "
                              f"VSG6 - VSG3 = {(sized['M6'].vgs - sized['M3'].vgs) * 1e3:.2f} mV"),
        ("offset sigma", f"{sizing.offset_sigma * 1e3:.3f} mV, |systematic| + {OFFSET_SIGMAS:g} sigma "
                         f"{sizing.offset_bound * 1e3:.3f} mV"),
        ("M7 sink", f"{sizing.sink * 1e6:.3f} uA, needs {sizing.sink_need * 1e6:.3f} uA"),
        ("input noise, 10 Hz to 4 kHz", f"pair flicker {sizing.flicker_pair * 1e6:.2f}, load flicker "
                                        f"{sizing.flicker_load * 1e6:.2f}, thermal {sizing.thermal * 1e6:.2f}, "
                                        f"op-amp {sizing.opamp_noise * 1e6:.2f}, R1 {sizing.r1_noise * 1e6:.2f}, "
                                        f"total {sizing.noise * 1e6:.2f} uV"),
        ("hand over .noise, V^2/Hz at 10 Hz", agreement),
        (f"supply current at {SETS['supply'] * 1e6:g} uA", f"{sizing.supply * 1e6:.3f} uA"),
    ]
    lines += [f"  {name:<42}{value}" for name, value in rows]
    return "\n".join(lines)


def card_table(lookup):
    lines = [
        f"  {name} {MODELS[name]} bin {card.name}: fnoimod {card.fnoimod:g}, NOIA {card.noia:g}, NOIB {card.noib:g}, "
        f"NOIC {card.noic:g}, EF {card.ef:g}, EM {card.em:g}, KF {card.kf:g} (unused by fnoimod 1), "
        f"lintnoi {card.lintnoi:g}; sigma Vt {lookup.mismatch[name] * 1e3:g} mV um / sqrt(W L)"
        for name, card in lookup.cards.items()]
    coefficients = {lookup.models[name]: value for name, value in lookup.mismatch.items()}
    lines.append("  sigma Vt in mV um / sqrt(W L): " + ", ".join(f"{model} {value * 1e3:g}"
                                                              for model, value in sorted(coefficients.items())))
    return "\n".join(lines)


def overdrive_aim(sizings):
    """The least VGS - Vth of Mz over the corners and both sets against the aim, reported and not judged."""
    (corner, group), value = worst({(name, group): sizing.replica[group].overdrive
                                    for name, sizing in sizings.items() for group in SETS}, highest=False)
    return (f"      Mz overdrive at {corner}, ibias {SETS[group] * 1e6:g} uA: {value:.3f} V, the least of the "
            f"corners, aim {OVERDRIVE_AIM:g} V")


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog=".venv/bin/python -m lualoopcells.sizing.opamp",
                                     description="Hand sizing of the op-amp's record from one-device look-ups.")
    parser.add_argument("--record", default=str(RECORD), help=f"sizing record to judge (default: {RECORD.name})")
    parser.add_argument("--out", default=str(BUILD), help="folder of the look-up runs")
    arguments = parser.parse_args(argv)
    start = time.monotonic()

    results, found = {}, []
    try:
        record = load_record(arguments.record)
        check(record)
        spec = limits()
        corners = spice.corners()
        kit = kit_root()
        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = {name: pool.submit(look_up, corner, kit, Path(arguments.out) / name, record)
                       for name, corner in corners.items()}
            load = integrator_load()
            for name, future in futures.items():
                try:
                    lookup = future.result()
                    results[name] = size(lookup, load, record)
                except (spice.SpiceError, SizingError, OSError, ValueError, ArithmeticError) as error:
                    found.append(failure(f"look-up at {name}", str(error)))
                    continue
                print(corner_table(results[name]))
                if name == SLOW:
                    print(card_table(lookup))
                print()
        found += checks(results, spec, record, tuple(corners))
    except Exception as error:
        found.append(failure("sizing", f"{type(error).__name__}: {error}"))

    print("CHECKS")
    for item in found:
        print(item.text())
    for name in (SLOW, FAST):
        if name in results:
            print(f"      Rz gm6 at {name}: {results[name].rz_gm6:.3f}, Rz {results[name].loop.rz / 1e3:.1f} kohm "
                  f"= 1/gds of Mz at {SETS['sized'] * 1e6:g} uA")
    if results:
        print(overdrive_aim(results))
    print(f"wall time {time.monotonic() - start:.1f} s")
    return 0 if found and all(item.passed for item in found) else 1
