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

The figures of this note come from the hand sizing (`make sizing`) and from the benches run alone
on the schematics. `make opamp-figures` runs both at every corner of the specification with ibias
1.2, 1.5 and 1.8 uA and writes the note "Op-amp figures", and a test holds that note to a fresh
run. Sign-off runs the same benches from its own copies of the decks and judges each row at the
biases that the row names.

## Devices

| Device | Role | Size | Record |
|---|---|---|---|
| M1, M2 | NMOS input pair, common centroid with dummies | 40/2 um, 4 fingers | `input_pair` |
| M3, M4 | PMOS mirror load | 5 units of 0.65/1.8 um | ota.json |
| M6 | PMOS second stage | 20 units of 0.65/1.8 um | ota.json |
| M5 | tail source | 10 units of 0.5/2 um | `current_mirror` |
| M7 | second-stage sink | 20 units of 0.5/2 um | `current_mirror` |
| M8 | bias diode | 4 units of 0.5/2 um | `current_mirror` |
| Cc | Miller capacitor | 4 cap_mim_m3_1 of 10.5 x 10.5 um, 0.907 pF | ota.json |
| Rz | nulling resistor | res_xhigh_po_0p69, 36 kohm, L = 11.415 um | ota.json |

Each device's drain current and gm/Id at every corner, with ibias 1.2 and 1.8 uA, are in
"Op-amp figures" (Devices). Every ratio is a count of equal units, because the kit's mirrors run
off their W/L ratio when the widths differ. M6 has four times M4's units and carries four times
its current (M7 sinks twice the tail), so M6 runs at the mirror's current density and its VSG
equals M3's. The first stage then rests where the mirror puts it, and the hand sizing puts the
systematic offset under 0.1 mV at every corner.

The op-amp's sizing record is lualoopcells/sizing/ota.json, which the build draws and
`make sizing` judges. The pair and the mirror keep their own records in
lualoopcells/sizing/first_cells.py. The mirror's counts moved from 3, 12 and 28 to 4, 10 and 20
for this sizing, and the current_mirror cell still passes drc, lvs and pex.

## Choices

- **R1 = 2 Mohm.** The DAC peak current falls to 2 uA, so the sink needs only 4.67 uA with ibias
  20% low, and the supply bench draws 15.44 uA at most. With R1's thermal noise at 125 C the hand
  input total is 22.2 uV against 30 uV. The note "Modulator model" (Component values) gives the
  trade.
- **Current split.** The tail is 2.5 ibias and the sink 5 ibias. The sink keeps 1.4 uA of margin
  over its need at the worst corner, and the tail sets a slow-corner UGF of 3.54 MHz at 1.2 uA.
- **PMOS unit.** L = 1.8 um with 0.65 um units keeps M6's gate small (the first stage's output
  node is 145.3 fF at the slow corner), because the third pole, Rz with that node, limits the
  phase margin. The load's mismatch sets most of the offset sigma, and 5 units of 0.65/1.8 um
  leave |systematic| + 2.3 sigma at 4.18 mV against 5 mV at the slow corner. Larger units, with
  Cc and Rz near their final values, left too little phase margin in runs of the loop bench
  during sizing.
- **Rz of res_xhigh_po.** The output carries C1 in series with `sum` and 1 pF of wiring, 1.33 pF
  in all at the slow corner, against Cc of 0.907 pF. Cancelling the second pole then needs Rz near
  (1 + C_out/Cc)/gm6, about 2.5/gm6, not the plan's 1.5/gm6. At 36 kohm Rz gm6 is 2.33 at the
  slow corner and 2.49 at the fast corner, at each corner's sheet resistance. We kept a resistor
  rather than a MOS in triode. An nfet_01v8 with its gate at vdd, sized for 36 kohm at the typical
  corner, lost the phase margin at the slow corner in runs of the loop bench during sizing,
  because its resistance rises with temperature and the lower supply while gm6 does not follow.

The runs named "during sizing" were made with the loop bench's circuit outside the repository
and are not kept.

## Hand figures against the benches

`make sizing` (`.venv/bin/python -m lualoopcells.sizing.opamp`) reads the kit with one-device
look-ups in ngspice through the combined library, one deck a corner, and sizes the op-amp with
its hand model.
`.venv/bin/python -m lualoopcells.benches loop --corner slow --ibias 1.2e-6` runs one bench alone
and prints its figures. "Op-amp figures" (Loop, Supply current, Reset mode and Worst trim code)
sets the hand figures beside the bench figures.

The hand model takes the poles of the two stages, the third pole of Rz with the first stage's
node, the mirror's pole-zero doublet and the feedback factor C1/(C1 + C_sum). Each corner's MiM
and sheet resistance come from the kit's corner files. At 1.2 uA it reads the UGF 0.3% to 6.1%
low. The widest gap is at the fast corner with ibias 1.8 uA, where the hand model gives
10.00 MHz and 67.0 deg against 11.84 MHz and 63.7 deg on the bench. No hand figure differs from
the bench by more than a fifth or in sign.

The worst phase margin over the bias tolerance is 63.7 deg, at the fast corner with ibias
1.8 uA. With the reset switch closed it is 60.6 deg, at the fast corner with ibias 1.2 uA.

## How the loop bench measures

A Tian probe breaks the loop at the op-amp's output, between the op-amp and C1 with its load,
and two AC runs (voltage and current injection) give the loop gain. A 1e12 H inductor across C1
sets the operating point only. In integrate mode the loop gain A sRC/(1 + sRC) rises through
0 dB at a few hertz and falls through it near the UGF, so the bench takes the first falling
crossing (Design review, finding 5). tests/test_measures.py holds both crossing measures against
made-up loop gains with both crossings, rising first and falling first, and against chains of
equal poles whose margin is known in closed form, and the probe against a loop of known gain.
Each planted change of the measures (a scale of 181/pi on the phase, a swapped edge, a lost sign)
fails there, and the 181/pi change also fails the row `phase_margin_methods` on the loop bench.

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

"Op-amp figures" (Noise) gives the bench at ibias 1.2 uA, the hand sum's bias, and at 1.5 uA,
where sign-off runs the noise rows, with the hand sum and its terms. At 1.5 uA the bench gives
22.4 uV at the slow corner, its worst, against the input_noise row's 30 uV. The two stretch rows
are printed and missed, against 9 uV and 1 uV. The hand sum takes R1 at its nominal 2 Mohm, while
the bench reads R1 at each corner's sheet resistance.

The hand flicker figure is q^2 kT NOIA / (Cox^2 W L f^EF) for the kit's bins (fnoimod 1, NOIB and
NOIC zero). The nfet's EF of 0.84 puts 14.5 times the 1 Hz density in the band. The offset sigma
uses the kit's mismatch coefficients, 3.356 mV um for the nfet and 5.856 mV um for the pfet, read
from the library. "Op-amp figures" (Kit) gives each bin with its parameters.

## Step response

The step bench releases the whole integrator from reset, applies vcm + Vref/2 to `vin` for two
periods of the 320 kHz clock, then drives two SCR DAC pulses into `sum` with vin back at vcm. Each
pulse has the 2 uA peak (10 Vref/R1) and a mean lifetime of Ts/10. The first draws charge from
`sum` and the second pushes it in, which the op-amp's output must sink. The bench prints the
ramp's slope against 1/(R1 C1) of the records, the output's lowest and highest voltages, the
largest excursion of `sum` from vcm and the settling error, which is the output's distance at the
end of each period from the line through its values two and three periods after the pulse, as a
share of the pulse's step. That remainder includes the DAC's own tail, exp(-10) of its charge.
Run alone, the bench also prints M6's least current.

"Op-amp figures" (Step) gives these figures with ibias 1.2 uA at every corner. M6 stays on through
the pulse at every corner (finding 8), with 2.09 uA left at the fast corner against 6.071 uA at
rest in the hand sizing. The slope error at the slow and fast corners is the R*C spread of the
kit's res and cap corners, which the R1 trim removes. The project row `step_settling_low_bias`
holds the settling error at 1e-3 or less at every corner.

## Mismatch

The mismatch bench judges one op-amp a sample. With the inductor across C1 shorted, the loop is
the unity-feedback copy of the loop bench, which gives the offset at the operating point and the
dc gain at 1 Hz by the Tian probe. The inductor is then set to 1e12 H and the same probe gives
the integrator's UGF. The deck prints sample_pass, which is 1 where the gain, the UGF and the
offset meet the row's limits, with the offset beside it. The kit's mismatch varies only the
threshold, so real offsets will be somewhat larger.

Sign-off runs 40 samples at the slow corner with each of the three biases, and the rows
`mismatch_yield`, `mismatch_yield_low_bias` and `mismatch_yield_high_bias` ask for 0.95 of them
to pass. `make mismatch-500` runs 500 samples at the slow corner with ibias 1.5 uA and writes the
report "Mismatch yield at the slow corner, 500 samples". There 498 of 500 samples pass, with an
offset sigma of 1.782 mV, against 1.78 mV from the hand sizing. The two samples that fail miss on
the offset only, at 2.9 and 3.2 sigma from the mean. The least gain and UGF of the 500 are
67.44 dB and 4.322 MHz, so the offset alone sets the yield.

## Second methods

Every kind of figure is measured a second way at one point or more.

| Figure | Second method | Where |
|---|---|---|
| DC gain by loop probe | slope of the unity-feedback copy opened at its inverting input, 20 uV either side of its balance point | row `dc_gain_methods` |
| UGF and phase margin | the same loop broken at the op-amp's inverting input, last crossing of unit magnitude, wrapped phase | rows `unity_gain_frequency_methods` and `phase_margin_methods` |
| R*C | the step bench's ramp against R1 and the drawn C1 | `test_step_ramp_follows_r1_c1_of_the_records` |
| noise | the hand sum of `make sizing` | `test_noise_bench_against_the_hand_sum` |
| R1's noise | a lone res_xhigh_po read the same way, against 4kTR | `test_lone_resistor_noise_is_its_4ktr` |
| supply current | M3, M4 and M6 drain currents and ibias at the operating point | `test_supply_is_the_sum_of_its_branches` |

The three methods rows name no bias, so sign-off runs them at 1.5 uA only. "Op-amp figures"
(Second methods and Methods rows) gives the gaps at every corner and bias, and each row's limit
with its worst gap where it runs. The two loop methods run in one deck and will run on the
extracted cells. A transient small step of the closed integrator was tried as the second method
for the UGF, in a run outside the repository, and not kept, because with this much phase margin
the overshoot is too small for a second-order fit to read the crossing.

## Sizing checks

`make sizing` prints every check with its margin and exits 1 when one fails. A failed look-up,
a missing or garbled figure or a missing tool is a failure. tests/test_opamp_sizing.py holds
each check just inside and just past its limit, the worst-corner pick with unequal values in
both orders, and garbled look-ups. "Op-amp figures" (Sizing checks) gives each check's worst
figure, its corner and its limit.

| Check | Review |
|---|---|
| input noise, 10 Hz to 4 kHz, R1 and the op-amp's flicker from NOIA and EF and thermal noise | finding 3 |
| hand gate noise of M1 and M3 against a .noise look-up at 10 Hz | finding 3 |
| pair headroom, VDS of M1 and M2 | finding 4 |
| M6 at the mirror's current density, M6/M4 units against 2 M7/M5 | finding 6 |
| \|systematic offset\| + 2.3 sigma | finding 6 |
| phase margin with Rz at 0.88 of nominal, ibias 1.2 uA | finding 7 |
| M7 sink over twice the DAC peak and the load current, ibias 1.2 uA | finding 8 |
| loaded UGF, ibias 1.2 uA | case 3, finding 15 |
| supply current, ibias 1.8 uA | finding 15 |

## Aims

| Aim, at the worst corner and bias | Bench | Met |
|---|---|---|
| DC gain of 66 dB or more | 67.0 dB (slow, 1.2 uA) | yes |
| UGF of 3.5 MHz or more | 3.54 MHz (slow, 1.2 uA) | yes |
| phase margin of 60 deg or more | 63.7 deg (fast, 1.8 uA) | yes |
| supply current of 15 uA or less at the fast corner, 1.98 V and ibias 1.8 uA | 15.05 uA | no, 0.05 uA over |

The supply aim is missed by 0.3%. A sink of 4.5 ibias (18 units, with M6 at 18 units) met it in
runs of the loop bench during sizing, but the gain at the slow corner fell under its aim. We kept
5 ibias. Extraction is not in these figures. The layout will add capacitance at the first stage's
output and at the op-amp's output, which lowers the UGF and the phase margin. In a run outside the
repository with wiring capacitance added to the loop bench, the first stage's output cost the
phase margin most, and at the fast corner a few hundred femtofarads there took it under the
phase_margin row, so the layout must keep that node short.
