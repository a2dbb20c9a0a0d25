# Op-amp

The integrator's op-amp (`ota`) is a two-stage Miller amplifier. An NMOS pair (M1, M2) drives a
PMOS mirror load (M3, M4), and a PMOS common-source stage (M6) with an NMOS sink (M7) drives the
output. The tail source M5 and the sink M7 mirror the diode M8, which takes `ibias` from the shared
reference. Cc and the nulling resistor Rz run from the first stage's output to the op-amp's output.
In the integrator the + input sits at vcm, the - input is `sum`, and the op-amp drives C1, the
next integrator's R2 and Rff1 to vcm, and 1 pF of wiring.

ibias is 1.5 uA +/-20%. Gain, UGF, phase margin, Rz and the sink are sized at 1.2 uA and the
supply current at 1.8 uA. The pair runs in weak inversion, so its gm follows ibias almost in
proportion, and the slow corner at 1.2 uA sets the UGF.

## Devices

| Device | Role | Size | Record | Current at ibias 1.2 / 1.8 uA |
|---|---|---|---|---|
| M1, M2 | NMOS input pair, common centroid with dummies | 40/2 um, 4 fingers | `input_pair` | 1.4 / 2.1 uA each |
| M3, M4 | PMOS mirror load | 5 units of 0.65/1.8 um | ota.json | 1.4 / 2.1 uA each |
| M6 | PMOS second stage | 20 units of 0.65/1.8 um | ota.json | 6.2 / 9.3 uA |
| M5 | tail source | 10 units of 0.5/2 um | `current_mirror` | 2.8 / 4.2 uA |
| M7 | second-stage sink | 20 units of 0.5/2 um | `current_mirror` | 6.2 / 9.3 uA |
| M8 | bias diode | 4 units of 0.5/2 um | `current_mirror` | 1.2 / 1.8 uA |
| Cc | Miller capacitor | 4 cap_mim_m3_1 of 10.5 x 10.5 um, 0.907 pF | ota.json | |
| Rz | nulling resistor | res_xhigh_po_0p69, 36 kohm, L = 11.415 um | ota.json | |

Currents are from the typical corner of `make sizing`. Every ratio is a count of equal units,
because the kit's mirrors run off their W/L ratio when the widths differ. M6 has four times M4's
units and carries four times its current (M7 sinks twice the tail), so M6 runs at the mirror's
current density and its VSG equals M3's. The first stage then rests where the mirror puts it,
and the systematic offset is under 0.1 mV.

The op-amp's sizing record is lualoopcells/sizing/ota.json. `python -m lualoopcells.sizing.opamp
--write` writes it from the design choices at the top of lualoopcells/sizing/opamp.py, and a test
holds the committed file to them. The pair and the mirror keep their own records in
lualoopcells/sizing/first_cells.py. The mirror's counts moved from 3, 12 and 28 to 4, 10 and 20
for this sizing, and the current_mirror cell still passes drc, lvs and pex.

## Choices

- **R1 = 2 Mohm.** The DAC peak current falls to 2 uA, so the sink needs only 4.7 uA with ibias
  20% low, and the op-amp draws 15.4 uA at most. R1's noise rises to 13.3 uV at 125 C, which
  leaves the input total at 22.2 uV against 30 uV. The model note ("Component values") gives the
  trade.
- **Current split.** The tail is 2.5 ibias and the sink 5 ibias. The sink keeps 1.4 uA of margin
  over its need at the worst corner, and the tail sets a slow-corner UGF of 3.54 MHz at 1.2 uA.
- **PMOS unit.** L = 1.8 um with 0.65 um units keeps M6's gate small (the first stage's output
  node is 145 fF), because the third pole, Rz with that node, limits the phase margin. The load's
  mismatch sets most of the offset sigma, and 5 units of 0.65/1.8 um leave |systematic| +
  2.3 sigma at 4.2 mV against 5 mV at the slow corner. Units of 2/3 um, with Cc and Rz near their
  final values, left 32 to 48 deg of phase margin in runs of the loop bench during sizing.
- **Rz of res_xhigh_po.** The output carries C1 in series with `sum` and 1 pF of wiring, 1.33 pF
  in all, against Cc of 0.9 pF. Cancelling the second pole then needs Rz near
  (1 + C_out/Cc)/gm6, about 2.5/gm6, not the plan's 1.5/gm6. At 36 kohm Rz gm6 is 2.3 at the slow
  corner and 2.5 at the fast corner, at each corner's sheet resistance. We kept a resistor rather
  than a MOS in triode. An nfet_01v8 with its gate at vdd, sized for 36 kohm at the typical corner,
  left 35 deg down to -1 deg of phase margin at the slow corner in runs of the loop bench during
  sizing, because its resistance rises with temperature and the lower supply while gm6 does not
  follow.

The runs named "during sizing" were made with the loop bench's circuit outside the repository
and are not kept.

## Hand figures against the benches

`make sizing` (python -m lualoopcells.sizing.opamp) reads the kit with one-device look-ups in
ngspice through the combined library, one deck a corner, and sizes the op-amp by hand. The
bench figures are the ROW/schematic items of `signoff run signoff/integrator.toml --only spec -v`,
and `python -m lualoopcells.benches loop --corner slow --ibias 1.2e-6` prints the same figures
alone.

| Corner | Figure at ibias 1.2 uA | Hand | Bench |
|---|---|---|---|
| typical | DC gain | 69.1 dB | 69.1 dB |
| typical | UGF | 4.89 MHz | 5.09 MHz |
| typical | phase margin | 69.4 deg | 70.3 deg |
| slow | DC gain | 66.3 dB | 67.0 dB |
| slow | UGF | 3.53 MHz | 3.54 MHz |
| slow | phase margin | 73.3 deg | 74.8 deg |
| fast | DC gain | 71.3 dB | 70.2 dB |
| fast | UGF | 6.28 MHz | 6.69 MHz |
| fast | phase margin | 64.4 deg | 64.2 deg |

| Corner | Supply current at ibias 1.8 uA | Hand | Bench |
|---|---|---|---|
| typical | | 15.30 uA | 15.30 uA |
| slow | | 15.44 uA | 15.44 uA |
| fast | | 15.06 uA | 15.05 uA |

The hand model takes the poles of the two stages, the third pole of Rz with the first stage's
node, the mirror's pole-zero doublet and the feedback factor C1/(C1 + C_sum). Each corner's MiM
and sheet resistance come from the kit's corner files. It reads the UGF 0.3% to 6% low at 1.2 uA.
The widest gap is at the fast corner with ibias 1.8 uA, 10.0 MHz and 67.0 deg by hand against
11.8 MHz and 63.7 deg on the bench. No figure differs by a factor near 2 or in sign.

The bench figures at the nominal 1.5 uA are 69.9, 67.7 and 71.1 dB of gain, 6.96, 4.80 and
9.00 MHz of UGF and 71.9, 77.8 and 65.4 deg of phase margin at the typical, slow and fast corners.
The worst phase margin over the bias tolerance is 63.7 deg at the fast corner with ibias 1.8 uA.
With the reset switch closed it is 60.6 deg, at the same corner with ibias 1.2 uA.

## How the loop bench measures

A Tian probe breaks the loop at the op-amp's output, between the op-amp and C1 with its load,
and two AC runs (voltage and current injection) give the loop gain. A 1e12 H inductor across C1
sets the operating point only. In integrate mode the loop gain A sRC/(1 + sRC) rises through
0 dB near 12 Hz and falls through it near the UGF, so the bench takes the first falling crossing
(Design review, finding 5). tests/test_benches.py holds the measure against made-up loop gains
with both crossings, rising first and falling first, and the probe against a loop of known gain.

In integrate mode the loop gain falls to zero at dc, because C1 is open there. The dc_gain row
is the loaded op-amp's gain at dc, so the bench holds a second op-amp in unity feedback with the
loads that the integrator's op-amp sees at dc (R1 to vin, R2 and Rff1 to vcm, 1 pF), probes it
the same way, and reads its loop gain at 1 Hz, far below the first stage's pole. A third copy
with the reset switch closed gives `reset_ugf_hz` and `reset_pm_deg`.

The supply bench takes the current from the one vdd source that also feeds the ibias source, so
the bias branch is counted, and prints it positive in amperes.

## Noise

The noise bench runs .noise on the whole integrator from 10 Hz to 4 kHz, referred to `vin`, with
the same inductor for the operating point. ngspice gives the res_xhigh_po body no thermal noise
(Design review, finding 2), so the bench reads R1 at the operating point from a 10 mV step of
`vin` and adds 4kTR1 over the band at the simulated temperature. R1 is the only resistor whose
noise reaches `vin` in the band. Rz sits in series with Cc, whose impedance at 4 kHz is over
1000 times Rz's, and the noise of R2 and Rff1 belongs to the next stage's input.

Figures from `signoff run signoff/integrator.toml` at ibias 1.5 uA, with the hand sum of
`make sizing` at 1.2 uA:

| Corner | R1 read | Devices | Total | Hand total |
|---|---|---|---|---|
| typical | 2.01 Mohm | 14.7 uV | 18.7 uV | 18.8 uV |
| slow | 2.31 Mohm | 17.3 uV | 22.4 uV | 22.2 uV |
| fast | 1.70 Mohm | 13.2 uV | 16.2 uV | 16.4 uV |

The input_noise row (30 uV) is met on the schematic with 7.6 uV to spare at the slow corner. The
two stretch rows are printed and missed, 22.4 uV against 9 uV and 1 uV. The hand sum takes R1 at
its nominal 2 Mohm, where ngspice moves the sheet 15% with the res corner, which is most of the
gap at the slow and fast corners.

## Step response

The step bench releases the whole integrator from reset, applies vcm + Vref/2 to `vin` for two
periods of the 320 kHz clock, then drives two SCR DAC pulses into `sum` with vin back at vcm. Each
pulse has the 2 uA peak (10 Vref/R1) and a mean lifetime of Ts/10. The first draws charge from
`sum` and the second pushes it in, which the op-amp's output must sink. The bench prints the
ramp's slope against 1/(R1 C1) of the records, the output's lowest and highest voltages, the
largest excursion of `sum` from vcm and the settling error, which is the output's distance at the
end of each period from the line through its values two and three periods after the pulse, as a
share of the pulse's step. That remainder includes the DAC's own tail, exp(-10) of its charge.

Figures with ibias 1.2 uA, from `signoff sim signoff/integrator.toml step --at ibias=1.2e-6`
at each corner, and M6's least current from `python -m lualoopcells.benches step --ibias 1.2e-6`:

| Corner | Slope error | Output range | sum excursion | Settling error | M6 least |
|---|---|---|---|---|---|
| typical | -0.7% | 0.697 to 0.924 V | 32.0 mV | 5.0e-5 | 2.62 uA |
| slow | -24.8% | 0.649 to 0.862 V | 37.2 mV | 5.1e-5 | 3.05 uA |
| fast | +34.0% | 0.723 to 0.991 V | 29.1 mV | 4.9e-5 | 2.09 uA |

M6 stays on through the pulse at every corner (finding 8), with 2.09 uA left at the fast corner
against about 6 uA at rest. The slope error at the slow and fast corners is the R*C spread of the
kit's res and cap corners, which the R1 trim removes. The project row `step_settling_low_bias`
holds the settling error at 1e-3 or less at every corner.

## Mismatch

The mismatch bench judges one op-amp a sample. With the inductor across C1 shorted, the loop is
the unity-feedback copy of the loop bench, which gives the offset at the operating point and the
dc gain at 1 Hz by the Tian probe. The inductor is then set to 1e12 H and the same probe gives
the integrator's UGF. The deck prints sample_pass, which is 1 where the gain, the UGF and the
offset meet the row's limits, with the offset beside it. The kit's mismatch varies only the
threshold, so real offsets will be somewhat larger.

| Run | Samples | Yield | Offset sigma | Worst |
|---|---|---|---|---|
| `signoff run signoff/integrator.toml`, slow corner, ibias 1.5 uA | 40 | 40 of 40 | 1.78 mV | |
| the same run, ibias 1.2 uA and 1.8 uA (project rows) | 40 each | 40 of 40 each | | |
| `make mismatch-500` (doc/mismatch_500.md) | 500 | 498 of 500, 99.6% | 1.78 mV | offsets of 5.16 and 5.61 mV |

The hand sigma of `make sizing` is 1.78 mV as well. The two samples that fail miss on the offset
only, at 2.9 and 3.2 sigma. The least gain and UGF of the 500 are 67.4 dB and 4.39 MHz, so the
offset alone sets the yield.

## Second methods

Every kind of figure is measured a second way at one point or more.

| Figure | Second method | Agreement | Where |
|---|---|---|---|
| DC gain by loop probe | slope of the unity-feedback copy opened at its inverting input, 20 uV either side of its balance point | 0.0015 dB at most | row `dc_gain_methods` (0.5 dB), every corner and bias |
| UGF and phase margin | the same loop broken at the op-amp's inverting input, last crossing of unit magnitude, wrapped phase | 0.03% and 0.008 deg at most | rows `unity_gain_frequency_methods` (2%) and `phase_margin_methods` (1 deg) |
| R*C | the step bench's ramp against R1 and the drawn C1 | -0.6% (typical, 1.5 uA) | `test_step_ramp_follows_r1_c1_of_the_records`, within 1% |
| noise | the hand sum of `make sizing` | 0.9% (slow) | `test_noise_bench_against_the_hand_sum`, within 20% |
| R1's noise | a lone res_xhigh_po read the same way, against 4kTR | within 2% | `test_lone_resistor_noise_is_its_4ktr` |
| supply current | M3, M4 and M6 drain currents and ibias at the operating point | equal to six digits | `test_supply_is_the_sum_of_its_branches` (typical) |

The two loop methods run in one deck and will run on the extracted cells. A transient small step
of the closed integrator was tried as the second method for the UGF, in a run outside the
repository at the slow corner, and not kept: with 77 deg of margin the overshoot is 0.4% and a
second-order fit read the crossing as 1.6 MHz against 5.0 MHz.

## Sizing checks

`make sizing` prints every check with its margin and exits 1 when one fails. A failed look-up,
a missing or garbled figure or a missing tool is a failure. tests/test_opamp_sizing.py holds
each check just inside and just past its limit, the worst-corner pick with unequal values in
both orders, and garbled look-ups.

| Check | Review | Worst figure | Limit |
|---|---|---|---|
| input noise, 10 Hz to 4 kHz, R1 and the op-amp's flicker from NOIA and EF and thermal noise | finding 3 | 22.2 uV (slow) | 30 uV |
| hand gate noise of M1 and M3 against a .noise look-up at 10 Hz | finding 3 | 17% (slow) | 25% |
| pair headroom, VDS of M1 and M2 | finding 4 | 0.377 V (slow) | 0.18 V or more |
| M6 at the mirror's current density, M6/M4 units against 2 M7/M5 | finding 6 | 4 and 4 | equal |
| \|systematic offset\| + 2.3 sigma | finding 6 | 4.18 mV (slow) | 5 mV |
| phase margin with Rz at 0.88 of nominal, ibias 1.2 uA | finding 7 | 65.5 deg (slow) | 55 deg |
| M7 sink over twice the DAC peak and the load current, ibias 1.2 uA | finding 8 | 1.40 uA (fast) | 0 or more |
| loaded UGF, ibias 1.2 uA | case 3, finding 15 | 3.53 MHz (slow) | 3.2 MHz |
| supply current, ibias 1.8 uA | finding 15 | 15.4 uA (slow) | 30 uA |

The flicker figure is q^2 kT NOIA / (Cox^2 W L f^EF) for the kit's bins (fnoimod 1, NOIB and NOIC
zero). The nfet's EF of 0.84 puts 14.5 times the 1 Hz density in the band. The pair gives 13.1 uV
and the load 11.9 uV at the slow corner, and R1 13.3 uV. The offset sigma uses the kit's
mismatch coefficients, 3.356 mV um for the nfet and 5.856 mV um for the pfet, read from the
library.

The whole sizing, six ngspice runs over three corners on two workers, takes 2.4 s, and the
command 5.1 s with Python's start-up and imports, both on two cores of the machine that made this
note (`taskset -c 0,1 make sizing`).

## Aims

| Aim, at the worst corner and bias | Bench | Met |
|---|---|---|
| DC gain of 66 dB or more | 67.0 dB (slow, 1.2 uA) | yes |
| UGF of 3.5 MHz or more | 3.54 MHz (slow, 1.2 uA) | yes |
| phase margin of 60 deg or more | 63.7 deg (fast, 1.8 uA) | yes |
| supply current of 15 uA or less at the fast corner, 1.98 V and ibias 1.8 uA | 15.05 uA | no, 0.05 uA over |

The supply aim is missed by 0.3%. A sink of 4.5 ibias (18 units, with M6 at 18 units) met it at
14.15 uA in runs of the loop bench during sizing, but the gain at the slow corner fell to 65.6 dB,
under its aim, and the UGF to 3.50 MHz, with 0.7 uA of sink margin left. We kept 5 ibias.
Extraction is not in these figures. The layout will add capacitance at the first stage's output
and at the op-amp's output, which lowers the UGF and the phase margin.
