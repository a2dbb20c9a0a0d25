# Modulator model

The modulator is a third-order single-bit CIFF+IFF loop with an SCR feedback DAC, after the case
study of "On Continuous-Time Incremental Sigma-Delta ADCs With Extended Range" (Section V). The
model in lualoopcells/model works in units of the clock period Ts, with the input full scale at
+/-1 (UFS = 2, one unit is Vref = 0.4 V in the circuit). Every conversion starts from reset and
holds its input for N cycles.

## Loop

    x1' = c1 (b1 u - a1 v r(t))     x2' = c2 x1     x3' = c3 x2
    y   = d1 x1 + d2 x2 + d3 x3 + b4 u                v = sign(y) at each clock edge

The SCR pulse r(t) fills the second half of each period, r(t) = exp(-(t - Ts/2)/tau) / tau with
tau = Ts/10, and the rest of its charge (exp(-5) of it) is dropped when the capacitor is
recharged. Every integrator inverts in the circuit, so c1 to c3 are negative, and d1 and d3 are
negative to undo the odd inversions.

We give r(t) unit area, so that a1 = b1 puts full scale at +/-Vref. The paper's pulse has unit
height, which is why its equation 38 carries a factor tau. Here the filter's scale is
k = kER a1 c1 c2 c3, and the closed forms of alpha, beta and gamma (equations 35 to 37) are used
as printed. The symbol k means nothing else in this note. The spread of R*C is written g.

## Coefficients

The NTF has its three zeros at dc and the poles of a maximally flat (Butterworth) high-pass whose
cutoff is found by bisection for an out-of-band gain of 1.5. The bisection stops once the cutoff
is known to 1e-12, after 40 halvings, and raises a ModelError if it has not got there in 60. The
integrator gains are then chosen so that the sampled loop filter equals 1/NTF - 1. Each state is
scaled to peak at 0.9 of UFS/2 over every held input up to -3 dBFS and 61 cycles, and over every
k_r of the trimmed band (R1 trim and gain calibration, below) from 0.9 to 1.0011 with the DAC
charge fixed. The band is searched in steps of 0.005, and of 0.0005 within 0.01 of its top. The
peaks are sharp in the input, so the search packs inputs near both ends of the range and refines
around the worst ones.

The grid of `make check-model` (see Checks) prints each state's peak and the input that gives it,
at k_r = 1 and at the top of the band. At the top every state peaks at 0.9000 to 0.8997 of UFS/2,
and at k_r = 1 x3 peaks at 0.8985. The earlier scaling at k_r = 1 alone missed a narrow x1 peak
1.75% below the largest input, which the band's search now finds.

`.venv/bin/python -m lualoopcells.model.report` prints the poles, 0.6610, 0.7693-0.2838j, 0.7693+0.2838j,
and the table below.

| Coefficient | Value |
|---|---|
| a1 | 1 |
| b1 | 1 |
| c1 | -0.480823 |
| c2 | -0.479138 |
| c3 | -0.187602 |
| d1 | -1.45736 |
| d2 | 1.08906 |
| d3 | -1.0562 |
| b4 | 1 |
| tau (Ts) | 0.1 |
| \|b1 c1\| | 0.480823 |
| R C at fs = 320 kHz | 6.499 us |

The first integrator's gain |b1 c1| sets its time constant, R C = Ts / |b1 c1|. Note that the
SQNR without extended range does not depend on the scaling, because G scales with 1/(c1 c2 c3)
as x3(N) scales with c1 c2 c3.

## Filter and output

The noise-cancellation filter is an N-tap FIR with taps h(m) = k (alpha + beta (m - 1) +
gamma (m - 1)(m - 2)/2), m = 1 to N, applied to v(N - m). The output is
d(N) = G (sum of h(m) v(N - m) + Q(kER x3(N))), with G = 6 / (kER N^3 b1 c1 c2 c3). Q is the
extended-range ADC, a mid-rise quantiser of B_ER bits over +/-UFS/2, with kER = 2 for one bit and
1 otherwise. With B_ER = 0 the second term is left out. SQNR is taken from d(N) - U over a held
sine at evenly spread phases.

## Study

`.venv/bin/python -m lualoopcells.model.study` prints the tables and numbers of this section, and
`.venv/bin/python -m lualoopcells.model.figures` draws the plots in doc/figures. `make model-study` runs
both. They use a held sine at -6 dBFS over 16,000 evenly spread phases. In the study, a second
run at another phase (0.6 of a step against 0.25) moved no SQNR by more than 0.120 dB. The phases
are fixed, so nothing here is random.

### SQNR against N and B_ER

The column eq. 41 is the paper's prediction for B_ER = 0 less the 6 dB backoff. Equation 42
adds 6.02 dB per bit to it.

| N | eq. 41 | B=0 | B=1 | B=2 | B=3 | B=4 | B=5 | B=6 | B=7 | B=8 | B=9 | B=10 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 25 | 33.8 | 49.9 | 47.6 | 47.6 | 54.6 | 60.8 | 66.8 | 72.9 | 78.9 | 84.9 | 91.0 | 97.0 |
| 31 | 39.4 | 55.5 | 53.3 | 53.3 | 60.3 | 66.5 | 72.5 | 78.5 | 84.5 | 90.5 | 96.5 | 102.6 |
| 39 | 45.4 | 61.4 | 59.2 | 59.2 | 66.0 | 72.4 | 78.5 | 84.5 | 90.6 | 96.5 | 102.5 | 108.5 |
| 48 | 50.8 | 67.0 | 64.6 | 64.6 | 71.5 | 77.8 | 83.9 | 89.8 | 96.0 | 102.0 | 108.0 | 114.0 |
| 61 | 57.0 | 73.3 | 70.8 | 70.8 | 77.8 | 84.1 | 90.1 | 96.1 | 102.1 | 108.2 | 114.2 | 120.3 |

Without extended range the SQNR rises by 5.62, 5.86, 5.66 and 6.21 dB over the four steps of N
(mean 5.84 dB). The study prints these beside 5.61, 5.98, 5.41 and 6.25 dB, the rise that N^3
alone would give. From 3 to 10 bits the SQNR rises by 6.04 to 6.08 dB per bit at every N. Both
trends of the paper's Fig. 6 hold.

| N | 0 to 1 bit (dB) | 1 to 2 bits (dB) | 3 to 10 bits (dB/bit) |
|---|---|---|---|
| 25 | -2.26 | 0.00 | 6.05 |
| 31 | -2.26 | 0.00 | 6.04 |
| 39 | -2.14 | 0.00 | 6.08 |
| 48 | -2.45 | 0.00 | 6.06 |
| 61 | -2.48 | 0.00 | 6.08 |

One and two bits do worse than the paper's 3 dB per bit. With one bit the SQNR falls by 2.1 to
2.5 dB, and the second bit adds nothing. The states are scaled for the worst held input up to
-3 dBFS, which takes x3 to 0.9 of UFS/2 within the conversion. At -6 dBFS the end value x3(N)
stays within +/-0.35 of UFS/2, with an rms of 0.13 (the table under Distribution of x3(N)). A
one-bit extended-range ADC with kER = 2 then reconstructs x3 at +/-0.25, further from most
samples than zero is, and two bits give the same levels over that range. The equation 41
prediction sits 16 dB below the simulation, twice the paper's 8 dB, for the same reason. It
assumes that x3(N) fills +/-UFS/2.

![SQNR against N and B_ER](figures/sqnr_versus_cycles_and_bits.png)

### Distribution of x3(N)

| N | largest x3(N) magnitude | rms x3(N) |
|---|---|---|
| 25 | 0.334 | 0.128 |
| 31 | 0.346 | 0.127 |
| 39 | 0.336 | 0.129 |
| 48 | 0.337 | 0.125 |
| 61 | 0.338 | 0.126 |

![Distribution of x3(N)](figures/x3_distribution.png)

As in the paper's Fig. 7, the distribution is not uniform but peaked at zero. It hardly changes
with N. The table above, from the study, gives it as a share of UFS/2 at phase 0.25.

### R*C span

R*C in use moves every integrator's gain from 0.66 to 1.66 of nominal (Design review, finding 1).
We write that factor g = nominal R C / actual R C, so the gain is 1/(R C) = g times its nominal
value. The first table scales every path by its power of g. The x3 peak is the worst over held
inputs up to -3 dBFS and 61 cycles, from a coarser run of the scaling's search. The SQNR is at
N = 25 with the nominal filter, and at 10 bits also with the filter computed from the spread loop
(filter at g).

| g | NTF out-of-band gain | largest pole | x3 peak (UFS/2 = 1) | x3 within UFS/2 | runs away | SQNR B=0 | SQNR B=10 | SQNR B=10, filter at g |
|---|---|---|---|---|---|---|---|---|
| 0.66 | 1.29 | 0.883 | 0.414 | yes | no | 35.9 | 38.8 | 86.1 |
| 0.75 | 1.34 | 0.867 | 0.4 | yes | no | 40.3 | 45.0 | 89.4 |
| 0.85 | 1.40 | 0.848 | 0.388 | yes | no | 44.5 | 52.8 | 92.8 |
| 1.00 | 1.50 | 0.820 | 0.898 | yes | no | 49.9 | 97.0 | 97.0 |
| 1.15 | 1.61 | 0.791 | 2.14 | no | no | 53.6 | 59.2 | 100.7 |
| 1.30 | 1.74 | 0.762 | 9.51 | no | no | 54.8 | 53.2 | 103.7 |
| 1.45 | 1.89 | 0.732 | 46.7 | no | yes | 54.0 | 47.9 | 78.9 |
| 1.66 | 2.14 | 0.689 | 309 | no | yes | 47.0 | 41.8 | 51.6 |

In steps of 0.01, x3 stays within +/-UFS/2 from g = 0.66 to 1.06 only. The nominal design has
almost no room upward, because the worst input near -3 dBFS already takes x3 to 0.9 of UFS/2.
From g = 1.45 the states run away. A trim of C would divide every g alike, but it cannot serve the
circuit, because it moves the DAC path with the rest (second table below).

The SQNR with the nominal filter also falls away from g = 1, by 14 dB at 0.66 without extended
range and by 58 dB at 10 bits. The filter computed from the spread loop brings the 10-bit figure
back to 86.1 dB at g = 0.66. What is still lost there, 11 dB, is about what the residue's scale
predicts, because x3 shrinks as g^3 against the extended-range ADC's fixed step and
20 log10(0.66^3) = -10.8 dB (by hand). The filter therefore needs the chip's g as well (Design
review, Second review, case 2).

The second table keeps the SCR DAC's charge Cd Vref fixed, as it is in the circuit, while R
moves. The input path and the integrators scale by g and the DAC path does not (Design review,
Second review, case 1).

| g | NTF out-of-band gain | largest pole | x3 peak (UFS/2 = 1) | x3 within UFS/2 | runs away | SQNR B=0 | SQNR B=10 | SQNR B=10, filter at g |
|---|---|---|---|---|---|---|---|---|
| 0.66 | 1.51 | 0.861 | 0.497 | yes | no | 9.6 | 9.5 | 86.1 |
| 0.75 | 1.51 | 0.839 | 0.487 | yes | no | 12.3 | 12.2 | 89.4 |
| 0.85 | 1.51 | 0.822 | 0.432 | yes | no | 16.8 | 16.6 | 92.7 |
| 1.00 | 1.50 | 0.820 | 0.898 | yes | no | 49.9 | 97.0 | 97.0 |
| 1.15 | 1.70 | 0.835 | 10.1 | no | yes | 16.4 | 16.5 | 100.7 |
| 1.30 | 2.07 | 0.856 | 84.2 | no | yes | 10.5 | 10.4 | 103.9 |
| 1.45 | 2.62 | 0.879 | 145 | no | yes | 7.0 | 6.9 | 53.0 |
| 1.66 | 3.95 | 0.913 | 841 | no | yes | 3.8 | 3.7 | 38.9 |

Here the loop runs away from g = 1.15, and the SQNR with the nominal filter is lost to the gain
error between the input and the DAC at every g away from 1. A filter computed from the spread loop
restores the -6 dBFS figure where the loop stays bounded (86.1 dB at g = 0.66), but it cannot stop
the overload near -3 dBFS. A C trim moves input and DAC together and cannot cure this either. The
integrator therefore trims R, as the next section describes. Both untrimmed tables stay in the
study, and tests hold the failures that they show (`test_untrimmed_loop_runs_away_with_the_dac_charge_fixed`,
`test_untrimmed_filter_loses_the_extended_range`, `test_untrimmed_x3_leaves_its_bound_over_rc_span`).

### R1 trim and gain calibration

The SCR DAC delivers Cd Vref a period and the input vin Ts / R1, so the full scale follows R1 Cd.
Over process (R +/-15%, Cd +/-11%) and the resistor's temperature (0.78 of its 25 C value at 125 C,
1.17 at -40 C) R1 Cd spans 0.590 to 1.494 of nominal, so g = Ts / (R1 Cd) runs from 0.6696 to
1.6947. The span takes Cd within +/-11% of nominal, the area term of the kit's MiM corner alone
(+11.5% and -11% in its cap corner files). The corner also moves the plates' edge, so a 10 x 10 um
unit, from which the component table draws Cd, moves further: the kit's expression
ca (w + dw)(l + dw), with the corner's ca and dw, reads C1's units at 1.136 of typical at cap high
and 0.873 at cap low. A die with R and Cd high at -40 C then lies outside the span, at R1 Cd of
1.528 of nominal. No code reaches the band there, because the shortest tap leaves k_r at 0.925,
under the 0.930 floor, and the power-on reading at code 13 is 0.376, 2.3% under the span's 0.385
there and outside the 2% window, which fails the calibration. With R and Cd low at 125 C the
longest tap leaves k_r at 0.992, inside the band and the window. These figures are held by
`test_mim_unit_moves_past_the_area_term_at_the_cap_corners`,
`test_die_with_r_and_cd_high_when_cold_fails_the_calibration` and
`test_die_with_r_and_cd_low_when_hot_calibrates_at_the_longest_tap`.

We trim R1, R2 and R3 with one code. R1 is a string of res_xhigh_po with one tap for each code at R1
step^(code - nominal), code 0 the shortest, and each tap has its own nfet_01v8 switch to `sum`. What
the trim leaves is k_r = Ts / (R1 Cd) near 1. The input gain then moves as k_r, c2 and c3 follow R,
and the DAC path's gain a1 c1 = Cd / C1 stays, so the chip's loop is the fixed-DAC loop at k_r. Its
own cancellation filter is the nominal one with gain k_r and the residue weighted by k_r squared,
and `estimate` takes both.

`.venv/bin/python -m lualoopcells.model.calibration` prints the figures of the span, the calibration, the
choices, the headroom and the run over the span in about 20 s, and `--write` writes the trim that it
chooses to lualoopcells/sizing/trim.json, from which the integrator's schematic is drawn.
`test_record_is_the_model_choice` holds the record to the choice.

#### Calibration

At power-on the code is the longest tap, 13, where k_r lies from 0.385 to 0.974 over the span and
the loop is bounded. A pair of conversions of vcm + Vref/2 and vcm - Vref/2 with N = 200 and the
nominal filter reads k_r from the difference of the two results, so an input offset drops out
(`test_offset_drops_out_of_the_reading`). The residue weight is wrong by up to 1/0.385^2 there, and
N = 200 makes that error small. The digital block picks the code with the largest k_r at or below 1
and confirms it with a second pair at N = 200, weighted with the predicted k_r squared. A reading
above 1 moves the code one tap longer, a reading at or below 1 / step one tap shorter, and a code
once read above 1 is not taken again, so that two readings either side of an edge cannot toggle
it. The confirmed reading becomes the filter's gain, and its square the residue weight.

A reading that is not a number, or that lies more than 2% outside the span's k_r at its code,
fails the calibration, and so does a code that has not settled after four confirming pairs.

The calibration repeats in a slot of the channel sequence, with two pairs of ordinary N = 25,
B_ER = 10 conversions at the current code: one with the stored weight, then one with the weight of
that reading. The code moves only when the reading has left the band, and only between two
conversions, which each start from reset. The command's last table runs this from the power-on
code after the die has warmed or cooled by 0.4, 10 and 40 K. The gain error after a slot is
2.0e-5 at most, and the code moves by one tap where k_r crossed an edge.

#### Choices

| Choice | Value | Why | What a smaller count or a longer interval breaks |
|---|---|---|---|
| ceiling | k_r at or below 1 after each calibration | k_r = 1 is the nominal design | |
| drift allowance | 0.1% of k_r, 0.40 K of the die's temperature | the fitted 10-bit SQNR loses 0.4 dB at 0.1% and 1.5 dB at 0.2% (drift table) | twice the allowance raises the floor to 0.935, which needs 16 taps |
| floor | k_r = 0.930 | the lowest k_r, in steps of 0.005, at which all four figures of the floor table stay within 3 dB of k_r = 1; raw B_ER = 0 binds | |
| taps | 14, nominal code 5, power-on code 13 | the fewest that keep every g of the span between the floor (after a drift down) and the ceiling, with a tap at factor 1 | 13 taps leave k_r at 0.9265 at best, where the raw SQNR at B_ER = 0 is 46.83 dB against 46.90 dB |
| step | 1.0717 | the geometric mean of the least (1.0691) and the greatest (1.0742) step that 14 taps allow | |
| recalibration | before the die moves by 0.40 K; a slot every 1000 conversions (81.2 ms at N = 25) holds that up to 4.92 K/s | the drift allowance at 0.25%/K | a slot every 10,000 conversions holds only 0.492 K/s, and past 0.40 K the drift table's losses apply |

The floor table, with N = 25, -6 dBFS and 16,000 conversions. The fitted figures keep the filter
of a calibration made before a drift of 0.1% down, and the raw figures use the chip's own k_r.

| k_r | fitted B=0 (dB) | fitted B=10 (dB) | raw B=0 (dB) | raw B=10 (dB) |
|---|---|---|---|---|
| 1.000 | 52.81 | 96.98 | 49.90 | 96.98 |
| 0.950 | 51.94 | 95.33 | 48.08 | 95.69 |
| 0.930 | 51.67 | 94.77 | 47.22 | 95.12 |
| 0.925 | 51.70 | 94.61 | 46.60 | 94.93 |
| 0.900 | 50.86 | 94.01 | 46.14 | 94.35 |

The drift table holds a chip at k_r = 1 + drift whose filter keeps k_r = 1, at B_ER = 10. The raw
SQNR is capped by the gain error, -20 log10 of the drift, so between two calibrations the raw
figure is 60 dB at 0.1%.

| drift of k_r | kelvin | fitted SQNR (dB) | raw SQNR (dB) |
|---|---|---|---|
| 0.00% | 0.0 | 96.98 | 96.98 |
| 0.05% | 0.2 | 96.97 | 66.05 |
| 0.10% | 0.4 | 96.61 | 60.04 |
| 0.20% | 0.8 | 95.49 | 54.02 |
| 0.30% | 1.2 | 94.25 | 50.49 |
| 1.00% | 4.0 | 86.58 | 40.04 |

#### Headroom

The plan put the top of the band near k_r = 1.05 (Design review, finding 12). With the drift
allowance set by the residue weight's accuracy, the top is 1.0011: the ceiling, raised by the
allowance and by 1e-4 for the error of a reading. Scaling the states for that band costs 0.04 dB
at k_r = 1 (96.98 dB at B_ER = 10, against 97.02 dB for the loop scaled at k_r = 1 alone), while a
band up to 1.05 would cost 7.7 dB (89.29 dB), because x3 climbs steeply above k_r = 1. B_ER = 0
does not depend on the scaling (52.81 dB fitted in all three). x3 stays within UFS/2 up to
k_r = 1.018 (steps of 0.001), so a die that warms by 7 K between two slots overloads only then.

#### Over the span

From the power-on calibration at each g, the command runs 4,000 conversions of a -6 dBFS sine at
N = 25 with the filter that the calibration left, at the calibration's temperature and after a
drift of 0.40 K either way. It runs 67 values of g: 41 evenly spread, and each g just below and
just above every change of code. A few rows:

| g | k_r at power-on | code | k_r | gain error | fitted B=0 | fitted B=10 | fitted B=0, drift | fitted B=10, drift | raw B=0 | raw B=10 | x3 peak, drift up |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.6696 | 0.385 | 0 | 0.9466 | 2.6e-08 | 51.7 | 95.5 | 51.8 | 95.1 | 47.7 | 95.5 | 0.404 |
| 0.9331 | 0.536 | 4 | 1.0000 | 1.8e-08 | 52.8 | 97.0 | 52.4 | 96.5 | 49.9 | 97.0 | 0.900 |
| 0.9331 | 0.536 | 5 | 0.9331 | 2.5e-08 | 51.9 | 95.1 | 51.8 | 94.7 | 47.4 | 95.1 | 0.406 |
| 1.6947 | 0.974 | 13 | 0.9739 | 2.9e-09 | 52.6 | 96.3 | 52.5 | 95.9 | 48.6 | 96.3 | 0.451 |

Over every row, against an aim of 3 dB under the same figure at k_r = 1:

| Figure | Least over the span | Aim |
|---|---|---|
| fitted SQNR, B_ER = 0, drift either way | 51.52 dB | 49.78 dB |
| fitted SQNR, B_ER = 10, drift either way | 94.70 dB | 93.97 dB |
| raw SQNR, B_ER = 0, at calibration | 47.16 dB | 46.88 dB |
| raw SQNR, B_ER = 10, at calibration | 95.11 dB | 93.97 dB |

The gain error that the power-on calibration leaves is 4.1e-8 at most, the model's own rounding,
and 2.0e-5 after a slot of N = 25 conversions. With the drift, k_r runs from 0.9322 to 1.0010,
inside the floor and the top of the band. The largest x3 peak, at the top of the band after the
drift up, is 0.8998 of UFS/2. The figure below draws the same run with 105 values of g at 2,000
conversions, beside the untrimmed x3 in steps of 0.005.

![x3 and SQNR over the R*C span](figures/rc_span.png)

#### What the trim asks of the rest

- The DAC's Cd sets the centre. The taps are placed for R1 = 2 Mohm at the nominal code and
  Cd = Ts / R1 = 1.5625 pF. A Cd drawn high moves every g down, and the shortest tap leaves the
  lowest g at k_r = 0.9466, 1.7% above the 0.9309 that the floor needs before a drift down. A Cd
  drawn low moves every g up, and the longest tap, 1.7401, reaches 1.6947 / 0.974. Cd must
  therefore be drawn from 2.6% under to 1.7% over 1.5625 pF.
  Eight units of 10 x 10 um (1.648 pF, +5.5%, the component table) would not do.
  The span holds only for a Cd whose corner spread stays within +/-11%, and 10 x 10 um units
  spread from 0.873 to 1.136 of typical.
- The trim does not touch a1 c1 = Cd / C1, a ratio of drawn MiM capacitors. With C1 of 16 units
  (3.297 pF) and Cd at 1.5625 pF it is 0.474 against the model's 0.481, and the input path follows
  it at the nominal code. This is left to the modulator's own sizing.


### Component values

`.venv/bin/python -m lualoopcells.sizing.passives` prints the table below from the coefficients, with
Vref = 0.4 V around vcm (UFS = 0.8 V peak to peak). Each integrator's R C is Ts over its |b c| or
|c|. All three integrator resistors are 2 Mohm. The loop shapes the noise of R2 and R3, so the
larger value costs little there and halves their capacitors. Resistor lengths come from the kit's
own expression for res_xhigh_po_0p69 (2 kohm/sq on W - 0.056 um, plus two heads of 92 ohm), so
2 Mohm is 634 um. Capacitors are whole units of cap_mim_m3_1, 10 um by 10 um (206 fF each).

R1 was 1 Mohm in the plan. We raised it to 2 Mohm when the op-amp was sized, for three gains:

- The SCR DAC's peak current halves from 4 uA to 2 uA. The op-amp's output must sink twice that
  peak plus the load current, which now needs 4.7 uA instead of 9.5 uA with ibias 20% low.
- The op-amp draws 15.4 uA at most with ibias 20% high (`make sizing`). A feasibility run made
  outside the project with R1 = 1 Mohm drew 20.7 uA at best.
- C1 and Cd halve, and so does their MiM area.

The cost is R1's thermal noise. Over 10 Hz to 4 kHz at 125 C, sqrt(4kTR B) is 13.3 uV instead of
9.4 uV. `make sizing` puts the op-amp's own noise at 17.8 uV at the slow corner, from the kit's
flicker parameters, so the input total is 22.2 uV against the 30 uV limit. The 9 uV stretch row
(`stretch:input_noise_9uv`) is out of reach at either value, because R1 alone gives 9.4 uV at
1 Mohm.

| Component | Value | Kit realisation |
|---|---|---|
| R1, input of integrator 1 | 2.000 Mohm | res_xhigh_po_0p69, L = 634.000 um (2.00000 Mohm) |
| C1 | 3.25 pF | 16 cap_mim_m3_1 of 10 x 10 um (3.297 pF) |
| R2, input of integrator 2 | 2.000 Mohm | res_xhigh_po_0p69, L = 634.000 um (2.00000 Mohm) |
| C2 | 3.261 pF | 16 cap_mim_m3_1 of 10 x 10 um (3.297 pF) |
| R3, input of integrator 3 | 2.000 Mohm | res_xhigh_po_0p69, L = 634.000 um (2.00000 Mohm) |
| C3 | 8.329 pF | 40 cap_mim_m3_1 of 10 x 10 um (8.242 pF) |
| Rff1, x1 to the comparator's - input | 1.000 Mohm | res_xhigh_po_0p69, L = 317.000 um (999.997 kohm) |
| Rff2, x2 to the comparator's + input | 1.338 Mohm | res_xhigh_po_0p69, L = 424.200 um (1.33817 Mohm) |
| Rff3, x3 to the comparator's - input | 1.380 Mohm | res_xhigh_po_0p69, L = 437.405 um (1.37982 Mohm) |
| Rffu, u to the comparator's + input | 1.457 Mohm | res_xhigh_po_0p69, L = 461.985 um (1.45736 Mohm) |
| Rbal, vcm to the comparator's + input | 3.433 Mohm | res_xhigh_po_0p69, L = 1088.315 um (3.43317 Mohm) |
| Cd, SCR DAC | 1.562 pF | 8 cap_mim_m3_1 of 10 x 10 um (1.648 pF) |
| Rd, SCR DAC | 200.0 kohm | res_xhigh_po_0p69, L = 63.400 um (199.997 kohm) |
| SCR DAC peak current | 2 uA | Vref / Rd |
| Load of integrator 1 | 666.7 kohm and 1 pF | R2 parallel Rff1, 300 kohm or more |

- The summer puts the x1 and x3 resistors on the comparator's minus input and the x2 and input
  resistors on its plus input, as the signs of d say. Rbal ties the lighter plus side to vcm so
  that both sides sum with the same total conductance. It is dropped if the comparator gets an
  active summer.
- The first integrator's load is R2 in parallel with Rff1, 667 kohm, plus 1 pF, above the
  300 kohm that the Design review, finding 10, asks for. x2 drives 800 kohm and x3 1.38 Mohm.
- The SCR DAC's peak current into the first integrator is 10 Vref / R1 = 2 uA (Design review,
  finding 8). Rd leaves out the DAC switch's on-resistance, which adds to it and lengthens tau.
- Rounding to whole units moves C1 by +1.5%, C2 by +1.1% and C3 by -1.0%. Cd is only 8 units
  and rounds up by 5.5%, more than the R1 trim's margin (R1 trim and gain calibration, What the
  trim asks of the rest), so the DAC must draw Cd from units of its own size.

A test holds the kit expressions against ngspice: a lone resistor of 317 um reads 999,997 ohm in
.op, and one MiM unit 206.045 fF in .ac, both at tt and 27 C.

### Speed

`.venv/bin/python -m lualoopcells.model.benchmark` times the model. On the machine that made this note it
printed: 474077 conversions per second at N = 25 (20000 conversions, best of 5). It is a figure
to track, and no test depends on it.

## Checks

`make check-model` runs the model's own checks in about 7 s:

| Check | Limit |
|---|---|
| out-of-band gain of the synthesised NTF | 1.5 within 1e-6 |
| sampled loop filter against 1/NTF - 1, 200 samples | 1e-9 relative |
| x3 peak over an even grid of 1,000,001 held inputs up to -3 dBFS of either sign, 61 cycles each, apart from the scaling's search | within +/-UFS/2 |
| the same grid with the fixed-DAC loop at k_r = 1.0011, the top of the trimmed band | within +/-UFS/2 |
| power-on calibration of a chip at each end of the span, g = 0.6696 and 1.6947 | k_r above 1 / step and at or below 1, measured within 1e-4 |
| closed-form taps against the impulse-invariant evaluation (matrix exponential of the integrator chain driven by the SCR pulse), N = 25 and 61 | 1e-9 relative, tap by tap |
| SQNR at N = 25, B_ER = 0, -6 dBFS | 47 dB, 3 dB below the paper's 50 dB |

When the SQNR misses its floor the command prints MODEL SQNR BELOW FLOOR. The planted fault
beta_sign flips the sign of beta and must be caught this way. A model that cannot be built or run,
for example a bisection that does not converge, fails the command with its ModelError.

The x3 bound must not trust the search that scaled the loop, so it runs every input of an even
grid over +/-0.708 (both ends included), 20,000 inputs at a time. We measured how x3 behaves near
its worst input first. Between two changes of the bitstream x3 moves with the held input at
|b1 c1 c2 c3| N^3 / 6, 1635 per unit at N = 61, and the worst input sits just below such a
change. A grid with step h therefore finds the peak to within 1635 h. The grid table of
`.venv/bin/python -m lualoopcells.model.study` shifts grids of each size across one step and agrees with
that bound:

| grid points | step (of the largest input) | slope times step | worst shortfall |
|---|---|---|---|
| 100001 | 2e-05 | 2.58% | 2.45% |
| 250001 | 8e-06 | 1.03% | 0.98% |
| 1000001 | 2e-06 | 0.26% | 0.25% |
| 4000001 | 5e-07 | 0.06% | 0.06% |

We take 1,000,001 inputs, which finds the x3 peak to within 0.26%, so a loop whose x3 really
reaches 1.003 of UFS/2 fails the check. With it, `time make check-model` read about 7 s on the
machine that made this note, of which each of the two grids takes about 2 s. Four times as many
inputs would add some 10 s more. tests/test_model.py scales the loop from peaks that are 1.2 and 1.12 times too
small (x3 at 1.08 and 1.008 of UFS/2) and shows that the grid fails both.

In the run of `make check-model` that made this note, the grid found x3 at 0.8985 of UFS/2 for an
input at 99.8636% of the largest, and x1 at 0.9000 at 98.2526%. At the top of the trimmed band it
found x3 at 0.8997. The calibrations at the two ends of the span settled at codes 0 and 13 with
k_r = 0.94658 and 0.97389. The SQNR at N = 25, B_ER = 0 and -6 dBFS was 49.88 dB, and the
closed-form taps agreed with the impulse-invariant ones to 1.1e-15.
