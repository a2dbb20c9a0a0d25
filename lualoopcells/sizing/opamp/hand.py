import math
from dataclasses import dataclass

from ... import spice
from ...model.design import design
from .. import passives
from .cards import NOMINAL_MIM
from .lookups import models
from .record import check, load_record, transistors
from .rules import BAND, OFFSET_SIGMAS, SETS, SWING, SizingError

# PHYSICS
CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
GAMMA = 2 / 3


# NOISE BY HAND
def kelvin(corner):
    return corner.temp + KELVIN


def flicker_density(card, point, fingers, temperature, frequency):
    """Gate-referred flicker of one device, V^2/Hz, from the kit's NOIA and EF.

    In weak inversion the unified model's NOIA term referred to the gate is
    q^2 kT NOIA / (1e10 Cox^2 W L f^EF), with W = weff nf and L = leff - 2 lintnoi. The kit's
    .noise agrees to 20% from the pair in weak inversion to the mirror in moderate inversion.
    """
    width = point.weff * fingers
    length = point.leff - 2 * card.lintnoi
    return (CHARGE ** 2 * BOLTZMANN * temperature * card.noia
            / (1e10 * card.cox ** 2 * width * length * frequency ** card.ef))


def band_share(exponent, band=BAND):
    """Integral of f^-EF over the band, Hz: the factor on the 1 Hz density."""
    low, high = band
    if math.isclose(exponent, 1.0):
        return math.log(high / low)
    return (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent)


def thermal_density(point, temperature):
    return 4 * BOLTZMANN * temperature * GAMMA / point.gm


def gate_density(card, point, fingers, temperature, frequency):
    """Hand gate-referred noise, flicker and thermal, V^2/Hz."""
    return flicker_density(card, point, fingers, temperature, frequency) + thermal_density(point, temperature)


# LOOP BY HAND
@dataclass(frozen=True)
class Loop:
    gm1: float
    gm6: float
    cc: float
    rz: float
    first: float            # F at the first stage's output
    out: float              # F at the output, the load included
    beta: float
    mirror: float           # Hz, pole of the mirror's diode node, with its zero an octave above

    @property
    def gbw(self):
        return self.gm1 / (2 * math.pi * self.cc)

    @property
    def second_pole(self):
        return self.gm6 * self.cc / (self.first * self.out + self.cc * (self.first + self.out)) / (2 * math.pi)

    @property
    def third_pole(self):
        return 1 / (2 * math.pi * self.rz * self.first)

    @property
    def zero(self):
        """Hz; below 0 for a left-half-plane zero, which Rz above 1/gm6 gives."""
        return 1 / (2 * math.pi * self.cc * (1 / self.gm6 - self.rz))

    def gain(self, frequency):
        s = 2j * math.pi * frequency
        doublet = (1 + s / (4 * math.pi * self.mirror)) / (1 + s / (2 * math.pi * self.mirror))
        return (self.beta * self.gm1 / (s * self.cc) * (1 - s * self.cc * (1 / self.gm6 - self.rz)) * doublet
                / ((1 + s / (2 * math.pi * self.second_pole)) * (1 + s / (2 * math.pi * self.third_pole))))

    @property
    def ugf(self):
        """Falling 0 dB crossing, by bisection in log frequency within three decades of the GBW."""
        low, high = math.log(self.gbw / 1e3), math.log(self.gbw * 1e3)
        if not abs(self.gain(math.exp(low))) > 1 > abs(self.gain(math.exp(high))):
            raise SizingError("the hand loop gain does not fall through 0 dB within three decades of the GBW")
        for _ in range(60):
            middle = (low + high) / 2
            if abs(self.gain(math.exp(middle))) > 1:
                low = middle
            else:
                high = middle
        return math.exp((low + high) / 2)

    @property
    def phase_margin(self):
        frequency = self.ugf
        lead = math.atan(2 * math.pi * frequency * self.cc * (self.rz - 1 / self.gm6))
        lag = sum(math.atan(frequency / pole) for pole in (self.second_pole, self.third_pole, self.mirror))
        return math.degrees(math.pi / 2 + lead + math.atan(frequency / (2 * self.mirror)) - lag)


# REPLICA
@dataclass(frozen=True)
class Replica:
    rep: float              # V
    vz: float
    first: float
    rz: float               # 1/gds of Mz, ohm
    overdrive: float        # VGS - Vth of Mz
    feed: float             # |VDS| - |vdsat| of M12
    sink: float             # VDS - vdsat of M9
    drive: dict             # V, sigma of Mz's gate drive error by matched pair

    @property
    def tracking(self):
        return self.rep - self.first

    @property
    def sigma(self):
        return math.sqrt(sum(value ** 2 for value in self.drive.values()))

    @property
    def overdrive_sigmas(self):
        return self.overdrive / self.sigma if self.sigma > 0 else math.nan


def coefficient(mismatch, name):
    if name not in mismatch:
        raise SizingError(f"the look-up gives no threshold mismatch coefficient for {name}")
    return mismatch[name]


def drive_sigmas(operating, devices, mismatch):
    """Sigma of Mz's gate drive error from each matched pair, V, with W L of each device in um2.

    Mz's gate drive is V(rep) - V(first) plus M10's VGS. A current error in the feed M12 runs in
    M10 and leaves M11 with its share I12/I11, so it moves both in the same sense. A current error
    in the sink M9 reaches M11 as I9/I11. M11 turns its own current error into V(rep) through its
    gm/Id.
    """
    def pair(first, second):
        return math.hypot(*(coefficient(mismatch, name) / math.sqrt(devices[name].w * devices[name].l)
                            for name in (first, second)))

    m10, m11, m12, m9 = (operating[name] for name in ("M10", "M11", "M12", "M9"))
    feed = m12.gm_over_id * pair("M12", "M3") * (m12.id / m11.id / m11.gm_over_id + 1 / m10.gm_over_id)
    sink = m9.gm_over_id * pair("M9", "M8") * m9.id / m11.id / m11.gm_over_id
    return {"Mz/M10": pair("MZ", "M10"), "M11/M6": pair("M11", "M6"), "M12/M3": feed, "M9/M8": sink}


def replica(operating, nodes, devices, mismatch):
    mz, m12, m9 = (operating[name] for name in ("MZ", "M12", "M9"))
    return Replica(nodes["rep"], nodes["vz"], nodes["first"], 1 / mz.gds, mz.vgs - mz.vth,
                   abs(m12.vds) - abs(m12.vdsat), m9.vds - m9.vdsat, drive_sigmas(operating, devices, mismatch))


# HAND SIZING OF ONE CORNER
@dataclass(frozen=True)
class Load:
    c1_units: int
    c1_unit: tuple          # um, width and length
    r1: float
    r_load: float
    wiring: float
    dac_peak: float

    def c1(self, mim=NOMINAL_MIM):
        return self.c1_units * mim.capacitance(*self.c1_unit)


def integrator_load():
    table = passives.integrator_values(design())
    ohms, wiring = passives.first_load(table)
    return Load(passives.units_for(table.c[0]), (passives.UNIT_W, passives.UNIT_L), table.r[0], ohms, wiring,
                table.dac_peak)


@dataclass(frozen=True)
class Sizing:
    corner: spice.Corner
    points: dict
    n1: float
    tail: float
    pair_vds: float
    output_low: float
    output_high: float
    loop: Loop
    c1: float
    c_sum: float
    ugf: float
    pm: float
    ugf_high: float         # at the supply set's ibias
    pm_high: float
    rz_gm6: float
    replica: dict           # by set
    gain_first: float
    gain_second: float
    systematic_offset: float
    offset_sigma: float
    sink: float
    sink_need: float
    flicker_pair: float     # V rms over the band, both devices
    flicker_load: float
    thermal: float
    r1_noise: float
    noise_agreement: dict   # hand over .noise in V^2/Hz at BAND[0], by device
    supply: float

    @property
    def dc_gain_db(self):
        return 20 * math.log10(self.gain_first * self.gain_second)

    @property
    def opamp_noise(self):
        return math.sqrt(self.flicker_pair ** 2 + self.flicker_load ** 2 + self.thermal ** 2)

    @property
    def noise(self):
        return math.hypot(self.r1_noise, self.opamp_noise)

    @property
    def offset_bound(self):
        return abs(self.systematic_offset) + OFFSET_SIGMAS * self.offset_sigma

    @property
    def noise_deviation(self):
        return max(abs(ratio - 1) for ratio in self.noise_agreement.values())


def parallel(*ohms):
    return 1 / sum(1 / value for value in ohms)


def series(*farads):
    return 1 / sum(1 / value for value in farads)


def compensated(operating, cc, c1, wiring):
    """The loop of the integrator around the op-amp at one set of operating points, Rz = 1/gds of Mz."""
    m1, m3, m6, m7, mz = (operating[name] for name in ("M1", "M3", "M6", "M7", "MZ"))
    c_sum = m1.gate

    # Mz's gate sits on vz, which M10 holds near ac ground well past the UGF, so the drain side
    # of its channel, its overlap and its junction load the first stage's output. The source
    # side hangs on zero, in series with Cc, and is left out.
    first = m1.drain + m3.drain + m6.gate + mz.drain
    out = wiring + series(c1, c_sum) + m6.drain + m7.drain
    mirror = m3.gm / (2 * math.pi * (m1.drain + m3.drain + 2 * m3.gate))
    return Loop(m1.gm, m6.gm, cc, 1 / mz.gds, first, out, c1 / (c1 + c_sum), mirror)


def cc_farads(record, mim=NOMINAL_MIM):
    width, length, units = check(record)["cc"]
    return units * mim.capacitance(width, length)


def size(lookup, load, record=None):
    """The hand figures of one corner, with Cc and the devices taken from the record."""
    record = load_record() if record is None else record
    corner = lookup.corner
    sized, supply = lookup.points["sized"], lookup.points["supply"]
    m1, m3, m6, m7 = (sized[name] for name in ("M1", "M3", "M6", "M7"))
    geometry = transistors(record)
    if geometry != lookup.devices or models(record) != lookup.models:
        raise SizingError(f"{corner.name}: the look-up was taken with other device sizes or models than the record's")
    pair, mirror = geometry["M1"], geometry["M3"]

    # nodes
    n1 = corner.vdd - m3.vgs
    tail = corner.vdd / 2 - m1.vgs
    pair_vds = n1 - tail
    if abs(pair_vds - m1.vds) > 1e-3 or abs(tail + m1.vbs) > 1e-3:
        raise SizingError(f"{corner.name}: the pair's look-up sits at VDS {m1.vds:.4f} V and VSB {-m1.vbs:.4f} V, "
                          f"not at the {pair_vds:.4f} V and {tail:.4f} V its neighbours give")

    # loop
    cc, c1 = cc_farads(record, lookup.mim), load.c1(lookup.mim)
    loop = compensated(sized, cc, c1, load.wiring)
    high = compensated(supply, cc, c1, load.wiring)

    # gain and offset
    gain_first = m1.gm / (m1.gds + m3.gds)
    gain_second = m6.gm / (m6.gds + m7.gds + 1 / parallel(load.r_load, load.r1))
    sigma_pair = coefficient(lookup.mismatch, "M1") / math.sqrt(pair.w * pair.l)
    sigma_mirror = coefficient(lookup.mismatch, "M3") / math.sqrt(mirror.w * mirror.l)
    sigma = math.sqrt(2 * sigma_pair ** 2 + 2 * (sigma_mirror * m3.gm / m1.gm) ** 2)

    # noise
    temperature = kelvin(corner)
    width = BAND[1] - BAND[0]
    pair_card, mirror_card = lookup.cards["M1"], lookup.cards["M3"]
    pair_flicker = flicker_density(pair_card, m1, pair.nf, temperature, 1.0) * band_share(pair_card.ef)
    mirror_flicker = flicker_density(mirror_card, m3, mirror.nf, temperature, 1.0) * band_share(mirror_card.ef)
    thermal = 2 * width * (thermal_density(m1, temperature) + thermal_density(m3, temperature) * (m3.gm / m1.gm) ** 2)
    agreement = {name: gate_density(lookup.cards[name], sized[name], geometry[name].nf, temperature, BAND[0])
                 / density ** 2 for name, density in lookup.noise.items()}

    return Sizing(
        corner=corner, points=lookup.points, n1=n1, tail=tail, pair_vds=pair_vds,
        output_low=m7.vdsat, output_high=corner.vdd - m6.vdsat, loop=loop, c1=c1, c_sum=m1.gate,
        ugf=loop.ugf, pm=loop.phase_margin, ugf_high=high.ugf, pm_high=high.phase_margin, rz_gm6=loop.rz * m6.gm,
        replica={name: replica(lookup.points[name], lookup.nodes[name], geometry, lookup.mismatch) for name in SETS},
        gain_first=gain_first, gain_second=gain_second, systematic_offset=(m6.vgs - m3.vgs) / gain_first,
        offset_sigma=sigma, sink=m7.id, sink_need=2 * load.dac_peak + SWING / load.r_load,
        flicker_pair=math.sqrt(2 * pair_flicker), flicker_load=math.sqrt(2 * mirror_flicker) * m3.gm / m1.gm,
        thermal=math.sqrt(thermal), r1_noise=math.sqrt(4 * BOLTZMANN * temperature * load.r1 * width),
        noise_agreement=agreement, supply=SETS["supply"] + supply["M5"].id + supply["M7"].id + supply["M9"].id)
