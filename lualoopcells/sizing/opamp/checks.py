import math
import tomllib
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from ... import spice
from ..first_cells import CURRENT_MIRROR
from .record import check
from .rules import (FAST, FEED_HEADROOM_MIN, HEADROOM_MIN, NOISE_AGREEMENT, OFFSET_SIGMAS, OVERDRIVE_SIGMAS, SETS,
                    SINK_HEADROOM_MIN, SLOW, TRACKING_MAX, SizingError)


# SPECIFICATION LIMITS
@dataclass(frozen=True)
class Limits:
    noise_max: float
    ugf_min: float
    pm_min: float
    supply_max: float
    offset_max: float


def limits(path=spice.LIMITS):
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
        return Limits(float(rows["input_noise"]["max"]), float(rows["unity_gain_frequency"]["min"]),
                      float(rows["phase_margin"]["min"]), float(rows["supply_current"]["max"]),
                      float(rows["mismatch_yield"]["at"]["offset_max_v"]))
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SizingError(f"cannot read the op-amp's limits from {path}: {error!r}") from error


# CHECKS
@dataclass(frozen=True)
class Check:
    label: str
    value: float
    limit: float
    maximum: bool           # the limit is a ceiling
    unit: str
    scale: float = 1.0
    where: str = ""

    @property
    def margin(self):
        return self.limit - self.value if self.maximum else self.value - self.limit

    @property
    def passed(self):
        return math.isfinite(self.value) and math.isfinite(self.limit) and self.margin >= 0

    def text(self):
        where = f" ({self.where})" if self.where else ""
        bound = "max" if self.maximum else "min"
        return (f"{'PASS' if self.passed else 'FAIL'}  {self.label}{where}: {self.value * self.scale:.4g} {self.unit}, "
                f"{bound} {self.limit * self.scale:.4g} {self.unit}, margin {self.margin * self.scale:.3g} {self.unit}")


@dataclass(frozen=True)
class Exact:
    label: str
    passed: bool
    detail: str

    def text(self):
        return f"{'PASS' if self.passed else 'FAIL'}  {self.label}: {self.detail}"


def failure(label, reason):
    return Exact(label, False, reason)


def worst(values, highest):
    """(key, value) with the worst value: the highest when highest, else the lowest."""
    if not values:
        raise SizingError("nothing to pick the worst from")
    pick = max if highest else min
    return pick(values.items(), key=lambda item: item[1])


def corner_check(label, values, limit, maximum, unit, scale=1.0):
    corner, value = worst(values, highest=maximum)
    return Check(label, value, limit, maximum, unit, scale, f"worst corner {corner}")


def set_check(label, values, limit, maximum, unit, scale=1.0):
    """A corner check over both bias sets, values by corner and set."""
    (corner, group), value = worst(values, highest=maximum)
    return Check(label, value, limit, maximum, unit, scale, f"worst corner {corner}, ibias {SETS[group] * 1e6:g} uA")


def density_check(load_units, mirror_units=CURRENT_MIRROR["units"]):
    """M3, M4 and M6 share one PMOS unit. M4 carries half the tail and M6 what M7 sinks, so M6 needs
    2 M7/M5 times M4's units. M6 then runs at the mirror's current density and sits at M3's VSG."""
    ratio = Fraction(load_units["M6"], load_units["M4"])
    wanted = 2 * Fraction(mirror_units["M7"], mirror_units["M5"])
    return Exact("3 M6 at the mirror's current density", ratio == wanted,
                 f"M6/M4 units {ratio}, 2 M7/M5 units {wanted}, {'equal' if ratio == wanted else 'unequal'}")


def replica_density_check(load_units, sink_units, mirror_units=CURRENT_MIRROR["units"]):
    """M9 sinks M12's feed and M11's current. M11 sits at M6's VSG, so rep follows the first
    stage's output, only when M9's current less M12's is M11's units at M6's current per unit.
    Currents are in ibias, from the unit counts; M12 carries M3's current per unit."""
    unit = Fraction(1, mirror_units["M8"])
    feed = load_units["M12"] * unit * Fraction(mirror_units["M5"], 2 * load_units["M3"])
    spare = sink_units * unit - feed
    wanted = load_units["M11"] * unit * Fraction(mirror_units["M7"], load_units["M6"])
    return Exact("6 M11 at M6's current density", spare == wanted,
                 f"M9 less M12 {spare} ibias, M11 at M6's density {wanted} ibias, "
                 f"{'equal' if spare == wanted else 'unequal'}")


def checks(sizings, spec, record, corners=("typical", SLOW, FAST)):
    """Every check over the corners' hand sizings of the record; a corner without figures fails them all."""
    missing = [name for name in corners if name not in sizings]
    missing += [name for name in (SLOW, FAST) if name not in corners]
    if missing:
        return [failure("hand sizing", f"no figures at {', '.join(missing)}")]
    every = {name: sizings[name] for name in corners}
    slow = sizings[SLOW]
    sized, supply = SETS["sized"] * 1e6, SETS["supply"] * 1e6
    both = f"ibias {sized:g} and {supply:g} uA"
    sizes = check(record)
    replicas = {(name, group): item.replica[group] for name, item in every.items() for group in SETS}
    margins = {(name, group): margin for name in (SLOW, FAST)
               for group, margin in (("sized", sizings[name].pm), ("supply", sizings[name].pm_high))}
    return [
        corner_check("1 input noise, 10 Hz to 4 kHz", {name: item.noise for name, item in every.items()},
                     spec.noise_max, True, "uV", 1e6),
        corner_check("1 hand gate noise density of M1 and M3 off .noise at 10 Hz",
                     {name: item.noise_deviation for name, item in every.items()}, NOISE_AGREEMENT, True, "%", 100),
        corner_check("2 pair headroom, VDS of M1 and M2", {name: item.pair_vds for name, item in every.items()},
                     HEADROOM_MIN, False, "V"),
        density_check(sizes["counts"]),
        Check(f"3 |systematic offset| + {OFFSET_SIGMAS:g} sigma", slow.offset_bound, spec.offset_max, True, "mV",
              1e3, SLOW),
        set_check(f"4 phase margin at the slow and fast corners, Rz = 1/gds of Mz, {both}", margins, spec.pm_min,
                  False, "deg"),
        corner_check(f"5 M7 sink over 2 DAC peaks and the load current, ibias {sized:g} uA",
                     {name: item.sink - item.sink_need for name, item in every.items()}, 0.0, False, "uA", 1e6),
        replica_density_check(sizes["counts"], sizes["sink"]),
        set_check(f"7 replica tracking, |V(rep) - V(first)|, {both}",
                  {key: abs(item.tracking) for key, item in replicas.items()}, TRACKING_MAX, True, "mV", 1e3),
        set_check(f"8 Mz overdrive over the sigma of its gate drive error, (VGS - Vth)/sigma, {both}",
                  {key: item.overdrive_sigmas for key, item in replicas.items()}, OVERDRIVE_SIGMAS, False, "sigma"),
        set_check(f"9 feed headroom, |VDS| - |vdsat| of M12, {both}",
                  {key: item.feed for key, item in replicas.items()}, FEED_HEADROOM_MIN, False, "V"),
        set_check(f"9 sink headroom, VDS - vdsat of M9, {both}", {key: item.sink for key, item in replicas.items()},
                  SINK_HEADROOM_MIN, False, "V"),
        Check(f"loaded UGF, ibias {sized:g} uA", slow.ugf, spec.ugf_min, False, "MHz", 1e-6, SLOW),
        corner_check(f"supply current, ibias {supply:g} uA", {name: item.supply for name, item in every.items()},
                     spec.supply_max, True, "uA", 1e6),
    ]
