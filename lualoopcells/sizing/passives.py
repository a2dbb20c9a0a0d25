import math
import numbers
import sys
from dataclasses import dataclass

from lualoopcells.model.design import FS_HZ, design

TS = 1 / FS_HZ


class SizingError(ValueError):
    pass


# RES_XHIGH_PO_0P69
# sky130_fd_pr__res_xhigh_po in libs.tech/combined/continuous/models_resistors.spice of sky130A
XHIGH_PO_SHEET = 2000.0         # ohm/sq, sw_sky130_fd_pr__res_xhigh_po_rs in continuous/parameters_res_nom.spice
XHIGH_PO_WIDTH = 0.69           # um, from the _0p69 subcircuit in rescap/sky130_fd_pr__model__res.model.spice
XHIGH_PO_WIDTH_LOSS = 0.056     # weff = w - 0.056
XHIGH_PO_LENGTH_LOSS = 0.0592   # leff = l - 0.0592
XHIGH_PO_HEAD = 188.2           # ohm um, rhead0 = 188.2 / (weff + 1.41) at each end
XHIGH_PO_HEAD_WIDTH = 1.41
GRID = 0.005                    # um

# CAP_MIM_M3_1
# sky130_fd_pr__cap_mim_m3_1 in libs.tech/combined/continuous/models_capacitors.spice of sky130A
MIM_AREA = 2e-15                # F/um2, sw_cap_mim_ca in continuous/parameters_cap_nom.spice
MIM_GROWTH = 0.15               # um, sw_cap_mim_dw (1.5e-7 m) in continuous/parameters_cap_nom.spice

# The kit computes ca (w + dw)(l + dw). Expanded, that is an area term, a perimeter term and a
# fixed term of ca dw^2 per unit.
MIM_PERIMETER = MIM_AREA * MIM_GROWTH / 2   # F/um
MIM_CORNER = MIM_AREA * MIM_GROWTH ** 2     # F

# DESIGN CHOICES
VREF = 0.4                      # V around vcm, UFS 0.8 V peak to peak
# R1 is 2 Mohm, not 1 Mohm, to halve the SCR DAC's peak current and the op-amp sink it needs, and
# to halve C1 and Cd. Its noise rises to 13.3 uV at 125 C, and the input total stays near 23 uV.
R1 = 2e6                        # sets the input thermal noise
R2 = R3 = 2e6                   # noise shaped by the loop, so a larger R saves MiM area
RFF1 = 1e6                      # sets the summer's scale Rs
LOAD_MIN = 300e3                # first integrator's resistive load, for 60 dB of DC gain at ss
WIRING_C = 1e-12                # wiring and the comparator's summer
UNIT_W = UNIT_L = 10.0          # um, one cap_mim_m3_1 unit


# CHECKS
def real(name, value):
    if value is None:
        raise SizingError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise SizingError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def positive(name, value):
    value = real(name, value)
    if value <= 0:
        raise SizingError(f"{name} must be above 0, not {value!r}")
    return value


def nonzero(name, value):
    value = real(name, value)
    if value == 0:
        raise SizingError(f"{name} is zero, so its path cannot be sized")
    return value


def coefficients(loop, name):
    values = getattr(loop, name, None)
    if values is None:
        raise SizingError(f"the loop has no {name}1 to {name}3")
    values = tuple(values)
    if len(values) != 3:
        raise SizingError(f"the loop needs {name}1 to {name}3, found {len(values)} values")
    return tuple(nonzero(f"{name}{index}", value) for index, value in enumerate(values, start=1))


def check_load(ohms):
    """Raise unless the first integrator's resistive load is LOAD_MIN or more."""
    ohms = real("load", ohms)
    if not ohms >= LOAD_MIN:
        raise SizingError(f"the first integrator's load of {ohms / 1e3:.1f} kohm is below "
                          f"{LOAD_MIN / 1e3:.0f} kohm, so the op-amp's DC gain falls at the slow corner")
    return ohms


# RES_XHIGH_PO_0P69 EXPRESSIONS
def effective_width():
    return XHIGH_PO_WIDTH - XHIGH_PO_WIDTH_LOSS


def head_ohms():
    return XHIGH_PO_HEAD / (effective_width() + XHIGH_PO_HEAD_WIDTH)


def body_ohms_per_um():
    return XHIGH_PO_SHEET / effective_width()


def resistance(length):
    """Resistance of a res_xhigh_po_0p69 of body length L (um) at tt, without the voltage terms."""
    length = positive("resistor length", length)
    if length <= XHIGH_PO_LENGTH_LOSS:
        raise SizingError(f"resistor length {length} um leaves no body")
    return 2 * head_ohms() + body_ohms_per_um() * (length - XHIGH_PO_LENGTH_LOSS)


def length_for(ohms):
    """Body length (um, on the 5 nm grid) of the res_xhigh_po_0p69 closest to ohms."""
    ohms = positive("resistance", ohms)
    if ohms <= 2 * head_ohms():
        raise SizingError(f"{ohms:g} ohm is below the two heads of a res_xhigh_po_0p69")
    exact = (ohms - 2 * head_ohms()) / body_ohms_per_um() + XHIGH_PO_LENGTH_LOSS
    return round(round(exact / GRID) * GRID, 3)


# CAP_MIM_M3_1 EXPRESSIONS
def mim_capacitance(width, length):
    width = positive("MiM width", width)
    length = positive("MiM length", length)
    return MIM_AREA * width * length + MIM_PERIMETER * 2 * (width + length) + MIM_CORNER


def units_for(farads, unit_w=UNIT_W, unit_l=UNIT_L):
    """Whole number of W x L units closest to farads, at least one."""
    farads = positive("capacitance", farads)
    return max(1, round(farads / mim_capacitance(unit_w, unit_l)))


# INTEGRATOR VALUES
@dataclass(frozen=True)
class SummerResistor:
    name: str
    source: str             # node that drives it
    ohms: float
    side: str               # comparator input, "+" or "-"


@dataclass(frozen=True)
class Integrators:
    ts: float
    vref: float
    r: tuple                # R1 to R3, ohm
    c: tuple                # C1 to C3, F
    rs: float               # summer scale, Rff = Rs / |weight|
    summer: tuple
    dac_c: float
    dac_r: float

    @property
    def dac_peak(self):
        return self.vref / self.dac_r

    def summer_resistor(self, name):
        return next(resistor for resistor in self.summer if resistor.name == name)


def integrator_values(loop, ts=TS, vref=VREF, r=(R1, R2, R3), rff1=RFF1):
    ts = positive("Ts", ts)
    vref = positive("Vref", vref)
    r = tuple(r)
    if len(r) != 3:
        raise SizingError(f"three integrator resistors are needed, found {len(r)}")
    r = tuple(positive(f"R{index}", value) for index, value in enumerate(r, start=1))
    rff1 = positive("Rff1", rff1)

    a1 = nonzero("a1", getattr(loop, "a1", None))
    b1 = nonzero("b1", getattr(loop, "b1", None))
    b4 = nonzero("b4", getattr(loop, "b4", None))
    tau = positive("tau", getattr(loop, "tau", None))
    c = coefficients(loop, "c")
    d = coefficients(loop, "d")

    # integrators
    gains = (abs(b1 * c[0]), abs(c[1]), abs(c[2]))
    capacitors = tuple(ts / (gain * ohms) for gain, ohms in zip(gains, r))

    # summer
    rs = rff1 * abs(d[0])
    weights = [(f"Rff{index}", f"x{index}", weight) for index, weight in enumerate(d, start=1)]
    weights.append(("Rffu", "u", b4))
    summer = [SummerResistor(name, source, rs / abs(weight), "+" if weight > 0 else "-")
              for name, source, weight in weights]

    # Each comparator input is a resistive average, so both must see the same conductance or the
    # weights of one side are scaled against the other. The lighter side gets a resistor to vcm.
    plus = sum(abs(weight) for _, _, weight in weights if weight > 0)
    minus = sum(abs(weight) for _, _, weight in weights if weight < 0)
    if not math.isclose(plus, minus, rel_tol=1e-9):
        summer.append(SummerResistor("Rbal", "vcm", rs / abs(plus - minus), "+" if plus < minus else "-"))

    # SCR DAC
    dac_c = abs(a1 / b1) * ts / r[0]
    dac_r = tau * ts / dac_c

    return Integrators(ts, vref, r, capacitors, rs, tuple(summer), dac_c, dac_r)


def first_load(values):
    """Resistive and capacitive load on the first integrator's output: R2 parallel Rff1, and wiring."""
    r2 = values.r[1]
    rff1 = values.summer_resistor("Rff1").ohms
    return r2 * rff1 / (r2 + rff1), WIRING_C


# TABLE
def ohms_text(ohms, digits=4):
    mega = float(f"{ohms / 1e6:.{digits}g}")
    if mega >= 1:
        return f"{mega:#.{digits}g} Mohm"
    return f"{ohms / 1e3:#.{digits}g} kohm"


def resistor_text(ohms):
    length = length_for(ohms)
    return f"res_xhigh_po_0p69, L = {length:.3f} um ({ohms_text(resistance(length), 6)})"


def capacitor_text(farads):
    units = units_for(farads)
    unit = mim_capacitance(UNIT_W, UNIT_L)
    return f"{units} cap_mim_m3_1 of {UNIT_W:g} x {UNIT_L:g} um ({units * unit * 1e12:.4g} pF)"


def table(values):
    rows = []
    for index, (ohms, farads) in enumerate(zip(values.r, values.c), start=1):
        rows.append((f"R{index}, input of integrator {index}", ohms_text(ohms), resistor_text(ohms)))
        rows.append((f"C{index}", f"{farads * 1e12:.4g} pF", capacitor_text(farads)))
    for resistor in values.summer:
        rows.append((f"{resistor.name}, {resistor.source} to the comparator's {resistor.side} input",
                     ohms_text(resistor.ohms), resistor_text(resistor.ohms)))
    rows.append(("Cd, SCR DAC", f"{values.dac_c * 1e12:.4g} pF", capacitor_text(values.dac_c)))
    rows.append(("Rd, SCR DAC", ohms_text(values.dac_r), resistor_text(values.dac_r)))
    rows.append(("SCR DAC peak current", f"{values.dac_peak * 1e6:.4g} uA", "Vref / Rd"))
    ohms, farads = first_load(values)
    rows.append(("Load of integrator 1", f"{ohms_text(ohms)} and {farads * 1e12:g} pF",
                 f"R2 parallel Rff1, {LOAD_MIN / 1e3:g} kohm or more"))

    lines = ["| Component | Value | Kit realisation |", "|---|---|---|"]
    lines += [f"| {name} | {value} | {realisation} |" for name, value, realisation in rows]
    return "\n".join(lines)


def main():
    values = integrator_values(design())
    check_load(first_load(values)[0])
    print(table(values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
