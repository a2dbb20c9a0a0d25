# Op-amp

The integrator's op-amp (`ota`) is a two-stage Miller amplifier. An NMOS pair (M1, M2) drives a
PMOS mirror load (M3, M4), and a PMOS common-source stage (M6) with an NMOS sink (M7) drives the
output. The tail source M5 and the sink M7 mirror the diode M8, which takes `ibias` from the shared
reference. Cc runs from the op-amp's output to the node `zero`, and the nulling device Mz, an
nfet_01v8_lvt in triode, joins `zero` to the first stage's output (`first`). A replica bias of
M6 (M9 to M12) sets Mz's gate. In the integrator the + input sits at vcm, the - input is `sum`,
and the op-amp drives C1, the next integrator's R2 and Rff1 to vcm, and 1 pF of wiring.

ibias is 1.5 uA +/-20%. Gain, UGF and the sink are sized at 1.2 uA, the phase margin and Mz at
1.2 and 1.8 uA, and the supply current at 1.8 uA. The pair runs in weak inversion, so its gm
follows ibias almost in proportion, and the slow corner at 1.2 uA sets the UGF.

The figures of this note come from the hand sizing (`make sizing`), from the benches run alone
on the schematics, from the own corner run (`make corners`) and from sign-off. `make
opamp-figures` runs the hand sizing and the benches at every corner of the specification with
ibias 1.2, 1.5 and 1.8 uA and writes the note "Op-amp figures", and `make corners` writes the
note "Loop figures over the corners". A test holds "Op-amp figures" to a fresh run, and CI fails
when "Loop figures over the corners" differs from a fresh run. Sign-off runs the same benches from
its own copies of the decks and judges each row at the biases that the row names.

## Devices

| Device | Role | Size | Record |
|---|---|---|---|
| M1, M2 | NMOS input pair, common centroid with dummies | 40/2 um, 4 fingers | `input_pair` |
| M3, M4 | PMOS mirror load | 5 units of 0.65/1.8 um | ota.json |
| M6 | PMOS second stage | 24 units of 0.65/1.8 um | ota.json |
| M11 | PMOS replica of M6 | 3 units of 0.65/1.8 um | ota.json |
| M12 | PMOS feed of M10 | 3 units of 0.65/1.8 um | ota.json |
| M5 | tail source | 10 units of 0.5/2 um | `current_mirror` |
| M7 | second-stage sink | 24 units of 0.5/2 um | `current_mirror` |
| M8 | bias diode | 4 units of 0.5/2 um | `current_mirror` |
| M9 | replica sink | 6 units of 0.5/2 um | ota.json |
| Mz | nulling device in triode, Rz = 1/gds | 3 nfet_01v8_lvt units of 0.7/1.9 um | ota.json |
| M10 | diode that sets Mz's gate | 1 nfet_01v8_lvt unit of 0.7/1.9 um | ota.json |
| Cc | Miller capacitor | 4 cap_mim_m3_1 of 11 x 11 um, 0.995 pF | ota.json |

Each device's drain current and gm/Id at every corner, with ibias 1.2 and 1.8 uA, are in
"Op-amp figures" (Devices). Every ratio is a count of equal units, because the kit's mirrors run
off their W/L ratio when the widths differ. M6 has 4.8 times M4's units and carries 4.8 times its
current, because M7 sinks 2.4 times the tail. M6 then runs at the mirror's current density and
its VSG equals M3's. The first stage rests where the mirror puts it, and the hand sizing puts the
systematic offset under 0.1 mV at every corner.

The op-amp's sizing record is lualoopcells/sizing/ota.json, which the build draws and
`make sizing` judges. The pair and the mirror keep their own records in
lualoopcells/sizing/first_cells.py. The mirror's counts moved from 3, 12 and 28 to 4, 10 and 24
for this sizing, and the current_mirror cell passes drc, lvs and pex in the sign-off run of this
commit.

## Choices

- **R1 = 2 Mohm.** The DAC peak current falls to 2 uA, so the sink needs only 4.67 uA with ibias
  20% low, and the supply bench draws 20.03 uA at most. With R1's thermal noise at 125 C the hand
  input total is 22.2 uV against 30 uV. The note "Modulator model" (Component values) gives the
  trade.
- **Current split.** The tail is 2.5 ibias and the sink 6 ibias. The sink keeps 2.6 uA of margin
  over its need at the worst corner, and the tail sets a slow-corner UGF of 3.85 MHz at 1.2 uA.
- **PMOS unit.** L = 1.8 um with 0.65 um units keeps M6's gate small (the first stage's output
  node is 181.6 fF at the slow corner, Mz's drain side included), because the third pole, Rz with
  that node, limits the phase margin. The load's mismatch sets most of the offset sigma, and
  5 units of 0.65/1.8 um leave |systematic| + 2.3 sigma at 4.18 mV against 5 mV at the slow
  corner. Larger units left too little phase margin in runs of the loop bench during the first
  sizing.
- **A MOS nulling resistor.** ngspice drops the temperature coefficient of the res_xhigh_po body,
  and the kit's resistor and MiM corners vary apart from each other and from the MOS corner,
  while sign-off pairs them (Design review, findings 16 and 17). A res_xhigh_po Rz loses the phase
  margin there, so Rz is the triode resistance of Mz, whose gate follows a replica of M6. Its
  resistance then follows 1/gm6 over process, temperature and bias.
- **Low-threshold Mz and M10.** M12's source-drain voltage is VSG of M11 less VGS of M10. With
  the standard nfet_01v8, M10's larger VGS takes M12 out of saturation at the slow corner (the
  trial overdrive_nfet.json below), so Mz and M10 are nfet_01v8_lvt.
- **Rz at the margin's maximum.** The output carries C1 in series with `sum` and 1 pF of wiring,
  1.33 pF in all at the slow corner, against Cc of 0.995 pF. Cancelling the second pole alone
  would then need Rz near (1 + C_out/Cc)/gm6, about 2.3/gm6. Three units of Mz put Rz gm6 at 3.00
  at the slow corner and 3.01 at the fast corner, near the maximum of the phase margin against
  Rz at the fast corner, where the margin is least. An error in Mz's gate drive (threshold
  mismatch of Mz against M10, M11 against M6, M12 against M3 and M9 against M8) then moves the
  margin least. Mz of 2 units with Cc of 6 units of 10.5 um left 38.5 deg in the least of 40
  mismatch samples at the fast corner (row `phase_margin_mismatch`) in runs during sizing.
- **Cc and M7.** In runs during sizing, M6 and M7 of 28 units with four Cc units of 10.5 um met
  the 81 points of `make corners` but left 50.0 deg with the reset switch closed in one mismatch
  sample at the fast corner (row `phase_margin_reset_mismatch`). M6 and M7 of 24 units with four
  Cc units of 11 um met both, at the least supply of the sizes tried. M7 went from 20 to 24 units
  for this, because the larger gm6 lifts the phase margin at the fast corner.
- **Supply.** The supply current at the fast corner, 1.98 V and ibias 1.8 uA is 19.55 uA, against
  15.05 uA with the resistor. M9 adds 1.5 ibias and M7 one more ibias.

The runs named "during sizing" are not kept. Those of the first sizing were made with the loop
bench's circuit outside the repository, and those of the nulling device with the project's
benches and sign-off on the working tree before these sizes were chosen.

## Compensation over the corners

Mz carries no dc current, so it sits in triode at VDS = 0 between `first` and `zero`, and Rz is
its 1/gds. M11 is a PMOS diode at M6's current density, so `rep` sits one VSG of M6 below vdd,
where the first stage's output rests. M10, a diode of Mz's unit, stacks on `rep` and sets Mz's
gate `vz`. M12, on M3's gate, feeds M10 with 0.75 ibias, and M9, on M8's gate, sinks 1.5 ibias
from `rep`, which leaves M11 the 0.75 ibias of M6's density (check 6). Mz's channel sits at
`first`, M10's source at `rep`, which tracks it, and both gates are on `vz`. Mz's overdrive is
then M10's, and Rz gm6 stays nearly constant.

"Op-amp figures" (Replica) gives the replica's operating points from the hand sizing at every
corner with ibias 1.2 and 1.8 uA. Their range over the corners and both biases:

| Figure | Least | Where | Greatest | Where |
|---|---|---|---|---|
| Rz (kohm) | 23.3 | fast, 1.8 uA | 44.3 | slow, 1.2 uA |
| Rz gm6 | 2.88 | typical, 1.8 uA | 3.02 | slow, 1.8 uA |
| Mz overdrive (V) | 0.072 | fast, 1.2 uA | 0.192 | slow, 1.8 uA |
| Gate drive sigma (mV) | 10.91 | slow, 1.2 uA | 11.29 | typical, 1.8 uA |
| Overdrive (sigma) | 6.48 | fast, 1.2 uA | 17.38 | slow, 1.8 uA |
| V(rep) - V(first) (mV) | -5.93 | slow, 1.2 uA | -3.89 | typical, 1.8 uA |
| Feed headroom (V) | 0.070 | slow, 1.8 uA | 0.328 | fast, 1.2 uA |
| Sink headroom (V) | 0.452 | slow, 1.8 uA | 0.729 | fast, 1.2 uA |

The plan asks for an overdrive near 0.15 V at every corner (Design review, finding 19), and
this scheme cannot give it. The overdrive spreads about 2.7 times over the corners and biases,
and more of it at the fast corner takes the feed M12 out of saturation at the slow corner.
`make sizing` therefore holds Mz 6 sigmas of its gate-drive error or more above threshold
(check 8), beside M11's current density, the replica's tracking and the feed's and the sink's
headroom (checks 6, 7 and 9), and prints the least overdrive against the 0.15 V aim. Three
trial records in tests/cases/opamp each change the committed record to raise the overdrive, and
`test_overdrive_trial` runs the sizing on each. Every trial fails a check at the slow corner with
ibias 1.8 uA:

| Trial | Change | Least overdrive, fast corner, 1.2 uA | Checks failed |
|---|---|---|---|
| overdrive_nfet.json | Mz and M10 on the standard nfet_01v8 | 0.078 V | 9 feed headroom |
| overdrive_narrow.json | nulling unit 0.42 um wide | 0.110 V | 9 feed headroom |
| overdrive_feed.json | M12 of 5 units and M9 of 8 | 0.102 V | 7 replica tracking, 9 feed headroom |

`make corners` runs the loop bench's integrator and its unity-feedback copy at 81 points. These
are the specification's transistor corners with the res and cap corners low, nominal and high
taken apart, each with ibias at 1.2, 1.5 and 1.8 uA. Each point runs with the output at vcm and
0.45 V either side of it, and the body of every res_xhigh_po is scaled by the card's drift at the
corner's temperature. The note "Loop figures over the corners" (Worst figures) gives the worst of
each figure:

| Figure | Worst | Where | Output | Limit |
|---|---|---|---|---|
| DC gain | 63.17 dB | slow, res low, cap low, 1.2 uA | vcm - 0.45 V | 60 dB |
| Unity-gain frequency | 3.545 MHz | slow, res low, cap high, 1.2 uA | vcm + 0.45 V | 3.2 MHz |
| Phase margin | 66.36 deg | fast, res high, cap low, 1.8 uA | vcm - 0.45 V | 55 deg |

Sign-off holds the loop figures with the output 0.45 V either side of vcm, and the phase margin
of each of 40 mismatch samples at the slow and fast corners with ibias 1.2 and 1.8 uA, in
integrate and reset modes. Mz's gate hangs from the replica, so the start-up bench ramps vdd from
zero in 10 us with the integrator held in reset and ibias flowing, and reads `vz` and the output
50 us later against their operating points. The reset bench reads what one period of reset
leaves on C1 (Reset). The sign-off run of this commit gives, on the schematic:

| Row | Worst | Where | Limit |
|---|---|---|---|
| `dc_gain_output_swing` | 66.26 dB | slow, 1.2 uA, vcm - 0.45 V | 60 dB or more |
| `unity_gain_frequency_output_swing` | 3.635 MHz | slow, 1.2 uA, vcm + 0.45 V | 3.2 MHz or more |
| `phase_margin_output_swing` | 66.50 deg | fast, 1.8 uA, vcm - 0.45 V | 55 deg or more |
| `phase_margin_mismatch` | 60.61 deg | fast, 1.8 uA, sample 31 of 40 | 55 deg or more |
| `phase_margin_reset_mismatch` | 58.24 deg | fast, 1.8 uA, sample 31 of 40 | 55 deg or more |
| `replica_startup` | 1.9e-7 V | typical | 1 mV or less |
| `startup_output` | 4.2e-8 V | typical | 1 mV or less |
| `reset_residue` | 1.3e-7 V | typical | 1 mV or less |
| `reset_residue_supply_temperature` | 2.7e-7 V | slow, 1.98 V, -40 C | 1 mV or less |

At the slow corner every mismatch sample keeps a far larger margin. The planted fault tail_half
halves M5, which also halves M12's feed, and in the same run the phase margin falls to 30 deg at
the fast corner, so the phase_margin row catches it.

## Hand figures against the benches

`make sizing` (`.venv/bin/python -m lualoopcells.sizing.opamp`) reads the kit with one-device
look-ups in ngspice through the combined library, one deck a corner, and sizes the op-amp with
its hand model.
`.venv/bin/python -m lualoopcells.benches loop --corner slow --ibias 1.2e-6` runs one bench alone
and prints its figures. "Op-amp figures" (Loop, Supply current, Reset mode and Worst trim code)
sets the hand figures beside the bench figures.

The hand model takes the poles of the two stages, the third pole of Rz with the first stage's
node, the mirror's pole-zero doublet and the feedback factor C1/(C1 + C_sum). Rz is Mz's 1/gds
from the look-up at each corner and bias. Mz's gate sits on `vz`, which M10 holds near ac ground
well past the UGF, so the drain side of Mz's channel loads the first stage's node. Each corner's
MiM comes from the kit's corner files. At 1.2 uA the hand model reads the UGF 5.2% to 12.0% low.
The widest gap is at the fast corner with ibias 1.8 uA, where the hand model gives 8.97 MHz and
67.4 deg against 10.47 MHz and 67.8 deg on the bench. No hand figure differs from the bench by
more than a fifth or in sign.

The worst phase margin over the bias tolerance is 67.8 deg, at the fast corner with ibias
1.8 uA. With the reset switch closed it is 64.5 deg, at the fast corner with ibias 1.8 uA.

## How the loop bench measures

A Tian probe breaks the loop at the op-amp's output, between the op-amp and C1 with its load,
and two AC runs (voltage and current injection) give the loop gain. A 1e12 H inductor in series
with a dc source runs across C1. It sets the operating point only, and the source holds the
output at vcm + out_offset. out_offset is 0 unless a row sets it, and the output-swing rows set
it to -0.45 and 0.45 V. In integrate mode the loop gain A sRC/(1 + sRC) rises through
0 dB at a few hertz and falls through it near the UGF, so the bench takes the first falling
crossing (Design review, finding 5). tests/test_measures.py holds both crossing measures against
made-up loop gains with both crossings, rising first and falling first, and against chains of
equal poles whose margin is known in closed form, and the probe against a loop of known gain.
Each planted change of the measures (a scale of 181/pi on the phase, a swapped edge, a lost sign)
fails there, and the 181/pi change also fails the row `phase_margin_methods` on the loop bench.

In integrate mode the loop gain falls to zero at dc, because C1 is open there. The dc_gain row
is the loaded op-amp's gain at dc, so the bench holds a second op-amp in unity feedback with the
loads that the integrator's op-amp sees at dc (R1 from the inverting input to vin, R2 and Rff1
to vcm, 1 pF), probes it the same way, and reads its loop gain at 1 Hz, far below the first
stage's pole. A source in its feedback path holds its output at vcm + out_offset as well. A third
copy with the reset switch closed gives `reset_ugf_hz` and `reset_pm_deg`.

The supply bench takes the current from the one vdd source that also feeds the ibias source, so
the bias branch is counted, and prints it positive in amperes.

## Noise

The noise bench runs .noise on the whole integrator from 10 Hz to 4 kHz, referred to `vin`, with
the same inductor for the operating point. ngspice gives the res_xhigh_po body no thermal noise
(Design review, finding 2), so the bench reads R1 at the operating point from a 10 mV step of
`vin` and adds 4kTR1 over the band at the simulated temperature. R1 is the only resistor whose
noise reaches `vin` in the band. Mz sits in series with Cc, whose impedance at 4 kHz is at least
790 times Rz at every corner and bias, and the noise of R2 and Rff1 belongs to the next stage's
input.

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
Run alone, the bench also prints M6's least current and Mz's least overdrive and least margin to
saturation (VGS - Vth - |VDS|).

"Op-amp figures" (Step) gives these figures with ibias 1.2 uA at every corner. M6 stays on through
the pulse at every corner (finding 8), with 3.38 uA left at the fast corner against 7.275 uA at
rest in the hand sizing. Mz stays in triode through the step and both pulses at every corner.
Its least overdrive is 0.038 V and its least margin to saturation 0.008 V, both at the fast
corner. The slope error at the slow and fast corners is the R*C spread of the kit's res and cap
corners, which the R1 trim removes. The project row `step_settling_low_bias` holds the settling
error at 1e-3 or less at every corner.

## Reset

The reset bench holds the integrator's output 0.45 V above vcm, then 0.45 V below it, with a
conductance across C1 in series with a source, which sets the transient's operating point and
falls to zero in its first 2 ns. Reset then rises to vdd through 2 kohm with a 2 ns edge, with
`vin` at vcm through 1 kohm, vcm from 100 ohm and the bench's load on the output. The bench prints
the output's distance from the level that reset holds, from an operating point with the switch
closed, one clock period after reset starts to rise, for each end and the larger of the two. The
rows `reset_residue` and `reset_residue_supply_temperature` hold it at 1 mV or less at the
specification's corners, and with each corner's transistors and passives at 1.62 and 1.98 V and
at -40 and 125 C.

The switch is an nfet_01v8_lvt of 1/1 um. Its gate is at vdd and its source on `sum` at vcm, so
it has vdd/2 of VGS, less its body effect. An nfet_01v8 there is near threshold at -40 C and
1.62 V and saturates in weak inversion from the top of the swing. With the lower threshold, C1
comes within 1e-3 of the swing (0.9 mV) by half a period with ss devices at -40 C, 1.62 V and
ibias 1.2 uA (`test_reset_settles_by_half_a_period_with_ss_devices_cold_and_ibias_low`).
Mismatch sample 31 misses that by a few hundredths of a millivolt, a listed miss
(`test_reset_settles_by_half_a_period_in_mismatch_sample_31`). After the switch closes from the
low end the op-amp rings in large signal before it settles, with the nfet_01v8 switch as well. One
period after reset the residues of the sign-off run (Compensation over the corners) lie at
ngspice's settling floor, under 1 uV. The length is 1 um because the closed switch also sits in
the op-amp's loop in reset mode, where a shorter switch takes phase margin at the fast corner and
a longer one settles more slowly.

## Mismatch

The mismatch bench judges one op-amp a sample. With the inductor across C1 shorted, the loop is
the unity-feedback copy of the loop bench, which gives the offset at the operating point and the
dc gain at 1 Hz by the Tian probe. The inductor is then set to 1e12 H and the same probe gives
the integrator's UGF and phase margin. The deck prints sample_pass, which is 1 where the gain,
the UGF and the offset meet the row's limits, with the offset beside it. It then closes the reset
switch and prints the phase margin again, because threshold mismatch in Mz's gate drive moves Rz
(Design review, finding 20). The kit's mismatch varies only the threshold, so real offsets will
be somewhat larger.

Sign-off runs 40 samples at the slow corner with each of the three biases, and the rows
`mismatch_yield`, `mismatch_yield_low_bias` and `mismatch_yield_high_bias` ask for 0.95 of them
to pass. The rows `phase_margin_mismatch` and `phase_margin_reset_mismatch` run 40 samples at the
slow and fast corners with ibias 1.2 and 1.8 uA and ask every sample for 55 deg or more
("Compensation over the corners" gives the least). `make mismatch-500` runs 500 samples at the
slow corner with ibias 1.5 uA and writes the report "Mismatch yield at the slow corner, 500
samples". There 498 of 500 samples pass, with an offset sigma of 1.783 mV, against 1.78 mV from
the hand sizing. The two samples that fail miss on the offset only, at 2.9 and 3.2 sigma from the
mean. The least gain and UGF of the 500 are 68.36 dB and 4.124 MHz, so the offset alone sets the
yield.

## Second methods

Every kind of figure is measured a second way at one point or more.

| Figure | Second method | Where |
|---|---|---|
| DC gain by loop probe | slope of the unity-feedback copy opened at its inverting input, 20 uV either side of its balance point | row `dc_gain_methods` |
| UGF and phase margin | the same loop broken at the op-amp's inverting input, last crossing of unit magnitude, wrapped phase | rows `unity_gain_frequency_methods` and `phase_margin_methods` |
| Rz, 1/gds of Mz | Mz's resistance from a 1 mV drain step at its look-up's gate and source voltages | `test_mz_resistance_against_a_drain_step` |
| res_xhigh_po drift of `make corners` | a lone resistor scaled the same way, against the card's formula by hand at 125 C and -40 C | `test_drifted_lone_resistor_meets_the_cards_formula` |
| R*C | the step bench's ramp against R1 and the drawn C1 | `test_step_ramp_follows_r1_c1_of_the_records` |
| noise | the hand sum of `make sizing` | `test_noise_bench_against_the_hand_sum` |
| R1's noise | a lone res_xhigh_po read the same way, against 4kTR | `test_lone_resistor_noise_is_its_4ktr` |
| supply current | M3, M4, M6, M11 and M12 drain currents and ibias at the operating point | `test_supply_is_the_sum_of_its_branches` |
| reset residue | the tail's time constant against C1 times a 1/4 um switch's resistance near 0 V, at the typical corner | `test_reset_tail_decays_with_the_switch_and_c1` |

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
| 1 input noise, 10 Hz to 4 kHz, R1 and the op-amp's flicker from NOIA and EF and thermal noise | finding 3 |
| 1 hand gate noise of M1 and M3 against a .noise look-up at 10 Hz | finding 3 |
| 2 pair headroom, VDS of M1 and M2 | finding 4 |
| 3 M6 at the mirror's current density, M6/M4 units against 2 M7/M5 | finding 6 |
| 3 \|systematic offset\| + 2.3 sigma | finding 6 |
| 4 phase margin at the slow and fast corners with Rz = 1/gds of Mz, ibias 1.2 and 1.8 uA | findings 7 and 15 |
| 5 M7 sink over twice the DAC peak and the load current, ibias 1.2 uA | finding 8 |
| 6 M11 at M6's current density, M9's current less M12's against M11's units at M6's current per unit | finding 19 |
| 7 replica tracking, \|V(rep) - V(first)\|, ibias 1.2 and 1.8 uA | finding 19 |
| 8 Mz overdrive over the sigma of its gate-drive error, ibias 1.2 and 1.8 uA | finding 20 |
| 9 feed headroom of M12 and sink headroom of M9, ibias 1.2 and 1.8 uA | finding 19 |
| loaded UGF, ibias 1.2 uA | case 3, finding 15 |
| supply current, ibias 1.8 uA | finding 15 |

## Aims

| Aim | Figure | Met |
|---|---|---|
| phase margin of 60 deg or more over the 81 points and three output levels | 66.36 deg | yes |
| UGF of 3.5 MHz or more over the 81 points and three output levels | 3.545 MHz | yes |
| DC gain of 63 dB or more over the 81 points and three output levels | 63.17 dB | yes |
| Mz overdrive near 0.15 V at every corner | 0.072 V at least (fast, 1.2 uA), 0.078, 0.110 and 0.102 V in the trials | no |
| least supply current at the fast corner, 1.98 V and ibias 1.8 uA | 19.55 uA | least of the sizes tried |

The overdrive aim is missed, and each trial that raises the overdrive fails a sizing check
("Compensation over the corners"). Extraction is not in these figures. The layout will add
capacitance at the first stage's output and at the op-amp's output, which lowers the UGF and the
phase margin, so the layout must keep the first stage's output short and draw M10 of Mz's unit
beside it.
