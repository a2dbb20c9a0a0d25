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
integrator gains are then chosen so that the sampled loop filter equals 1/NTF - 1, and each state
is scaled to peak at 0.9 of UFS/2 over every held input up to -3 dBFS and 61 cycles. The peaks
are sharp in the input, so the search packs inputs near both ends of the range and refines around
the worst ones. The worst x3 comes from an input 0.14% below the largest.

Note that the search misses a still narrower x1 peak 1.75% below the largest input, so x1 really
reaches 0.904 of UFS/2, not 0.9. The grid of `make check-model` (see Checks) prints each state's
peak and the input that gives it. The margin to UFS/2 is hardly touched, so the coefficients are
left as they are.

`python -m lualoopcells.model.report` prints the poles, 0.6610, 0.7693-0.2838j, 0.7693+0.2838j,
and the table below.

| Coefficient | Value |
|---|---|
| a1 | 1 |
| b1 | 1 |
| c1 | -0.483086 |
| c2 | -0.477364 |
| c3 | -0.187734 |
| d1 | -1.45053 |
| d2 | 1.08799 |
| d3 | -1.05442 |
| b4 | 1 |
| tau (Ts) | 0.1 |
| \|b1 c1\| | 0.483086 |
| R C at fs = 320 kHz | 6.469 us |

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

`python -m lualoopcells.model.study` prints the tables and numbers of this section, and
`python -m lualoopcells.model.figures` draws the plots in doc/figures. `make model-study` runs
both. They use a held sine at -6 dBFS over 16,000 evenly spread phases. In the study, a second
run at another phase (0.6 of a step against 0.25) moved no SQNR by more than 0.120 dB. The phases
are fixed, so nothing here is random.

### SQNR against N and B_ER

The column eq. 41 is the paper's prediction for B_ER = 0 less the 6 dB backoff. Equation 42
adds 6.02 dB per bit to it.

| N | eq. 41 | B=0 | B=1 | B=2 | B=3 | B=4 | B=5 | B=6 | B=7 | B=8 | B=9 | B=10 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 25 | 33.8 | 49.9 | 47.7 | 47.7 | 54.6 | 60.8 | 66.9 | 72.9 | 78.9 | 84.9 | 91.0 | 97.0 |
| 31 | 39.4 | 55.5 | 53.3 | 53.3 | 60.3 | 66.5 | 72.5 | 78.5 | 84.5 | 90.6 | 96.6 | 102.6 |
| 39 | 45.4 | 61.4 | 59.3 | 59.3 | 66.0 | 72.4 | 78.5 | 84.5 | 90.6 | 96.5 | 102.5 | 108.5 |
| 48 | 50.8 | 67.0 | 64.6 | 64.6 | 71.6 | 77.9 | 83.9 | 89.9 | 96.0 | 102.0 | 108.0 | 114.0 |
| 61 | 57.0 | 73.3 | 70.8 | 70.8 | 77.8 | 84.1 | 90.2 | 96.1 | 102.2 | 108.2 | 114.2 | 120.3 |

Without extended range the SQNR rises by 5.62, 5.86, 5.66 and 6.21 dB over the four steps of N
(mean 5.84 dB). The study prints these beside 5.61, 5.98, 5.41 and 6.25 dB, the rise that N^3
alone would give. From 3 to 10 bits the SQNR rises by 6.04 to 6.07 dB per bit at every N. Both
trends of the paper's Fig. 6 hold.

| N | 0 to 1 bit (dB) | 1 to 2 bits (dB) | 3 to 10 bits (dB/bit) |
|---|---|---|---|
| 25 | -2.24 | 0.00 | 6.06 |
| 31 | -2.24 | 0.00 | 6.04 |
| 39 | -2.12 | 0.00 | 6.07 |
| 48 | -2.43 | 0.00 | 6.07 |
| 61 | -2.46 | 0.00 | 6.07 |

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
| 25 | 0.335 | 0.128 |
| 31 | 0.347 | 0.128 |
| 39 | 0.337 | 0.129 |
| 48 | 0.337 | 0.126 |
| 61 | 0.339 | 0.126 |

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
| 0.66 | 1.29 | 0.883 | 0.415 | yes | no | 35.9 | 38.8 | 86.1 |
| 0.75 | 1.34 | 0.867 | 0.4 | yes | no | 40.3 | 45.0 | 89.4 |
| 0.85 | 1.40 | 0.848 | 0.389 | yes | no | 44.5 | 52.8 | 92.8 |
| 1.00 | 1.50 | 0.820 | 0.9 | yes | no | 49.9 | 97.0 | 97.0 |
| 1.15 | 1.61 | 0.791 | 2.14 | no | no | 53.6 | 59.2 | 100.7 |
| 1.30 | 1.74 | 0.762 | 9.53 | no | no | 54.8 | 53.2 | 103.7 |
| 1.45 | 1.89 | 0.732 | 46.7 | no | yes | 54.0 | 47.9 | 78.9 |
| 1.66 | 2.14 | 0.689 | 310 | no | yes | 47.0 | 41.9 | 51.6 |

In steps of 0.01, x3 stays within +/-UFS/2 from g = 0.66 to 1.06 only. The nominal design has
almost no room upward, because the worst input near -3 dBFS already takes x3 to 0.9 of UFS/2.
From g = 1.45 the states run away. This miss is listed (`test_x3_bounded_over_rc_span`).

A capacitor trim with settings C, r C, r^2 C and so on divides g by r at each step. The study
prints the range of r for the fewest settings and for one more:

- 2 settings need r from 1.566 to 1.606. Even r = 1.586, between the two, leaves only 1% of
  margin at the top of the span and at the change of setting.
- 3 settings take r from 1.251 to 1.606. We propose r = 1.360 (C, 1.36 C and 1.85 C), which
  leaves 18% of margin at the top and at each change. The setting is chosen from a measured g.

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
| 0.66 | 1.51 | 0.861 | 0.498 | yes | no | 9.6 | 9.5 | 86.2 |
| 0.75 | 1.51 | 0.839 | 0.488 | yes | no | 12.3 | 12.2 | 89.4 |
| 0.85 | 1.51 | 0.822 | 0.433 | yes | no | 16.8 | 16.6 | 92.7 |
| 1.00 | 1.50 | 0.820 | 0.9 | yes | no | 49.9 | 97.0 | 97.0 |
| 1.15 | 1.70 | 0.835 | 10.1 | no | yes | 16.4 | 16.5 | 100.7 |
| 1.30 | 2.07 | 0.856 | 84.3 | no | yes | 10.5 | 10.4 | 103.9 |
| 1.45 | 2.62 | 0.879 | 145 | no | yes | 7.0 | 6.9 | 53.0 |
| 1.66 | 3.95 | 0.913 | 843 | no | yes | 3.8 | 3.7 | 38.9 |

Here the loop runs away from g = 1.15, and the SQNR with the nominal filter is lost to the gain
error between the input and the DAC at every g away from 1. A filter computed from the spread loop
restores the -6 dBFS figure where the loop stays bounded (86.2 dB at g = 0.66), but it cannot stop
the overload near -3 dBFS. A C trim moves input and DAC together and cannot cure this either, so
the integrator needs a trim of R or Cd, or a DAC charge that follows 1/R. This miss is listed
(`test_full_scale_follows_dac_charge`).

![x3 over the R*C span](figures/rc_span.png)

### Component values

`python -m lualoopcells.sizing.passives` prints the table below from the coefficients, with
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
| C1 | 3.234 pF | 16 cap_mim_m3_1 of 10 x 10 um (3.297 pF) |
| R2, input of integrator 2 | 2.000 Mohm | res_xhigh_po_0p69, L = 634.000 um (2.00000 Mohm) |
| C2 | 3.273 pF | 16 cap_mim_m3_1 of 10 x 10 um (3.297 pF) |
| R3, input of integrator 3 | 2.000 Mohm | res_xhigh_po_0p69, L = 634.000 um (2.00000 Mohm) |
| C3 | 8.323 pF | 40 cap_mim_m3_1 of 10 x 10 um (8.242 pF) |
| Rff1, x1 to the comparator's - input | 1.000 Mohm | res_xhigh_po_0p69, L = 317.000 um (999.997 kohm) |
| Rff2, x2 to the comparator's + input | 1.333 Mohm | res_xhigh_po_0p69, L = 422.630 um (1.33322 Mohm) |
| Rff3, x3 to the comparator's - input | 1.376 Mohm | res_xhigh_po_0p69, L = 436.090 um (1.37568 Mohm) |
| Rffu, u to the comparator's + input | 1.451 Mohm | res_xhigh_po_0p69, L = 459.820 um (1.45053 Mohm) |
| Rbal, vcm to the comparator's + input | 3.479 Mohm | res_xhigh_po_0p69, L = 1102.795 um (3.47885 Mohm) |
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
- Rounding to whole units moves C1 by +1.9%, C2 by +0.7% and C3 by -1.0%. Cd is only 8 units
  and rounds up by 5.5%. The full scale is Cd Vref R1 / Ts, so it rises by the same 5.5%. The
  R1 trim of the plan ("R*C trim and gain calibration") sets R1 Cd back to Ts, and it takes up
  this error with the rest of the R1 Cd spread. Until the trim is built, the error stands.

A test holds the kit expressions against ngspice: a lone resistor of 317 um reads 999,997 ohm in
.op, and one MiM unit 206.045 fF in .ac, both at tt and 27 C.

### Speed

`python -m lualoopcells.model.benchmark` times the model. On the machine that made this note it
printed: 513269 conversions per second at N = 25 (20000 conversions, best of 5). It is a figure
to track, and no test depends on it.

## Checks

`make check-model` runs the model's own checks in about 5 s:

| Check | Limit |
|---|---|
| out-of-band gain of the synthesised NTF | 1.5 within 1e-6 |
| sampled loop filter against 1/NTF - 1, 200 samples | 1e-9 relative |
| x3 peak over an even grid of 1,000,001 held inputs up to -3 dBFS of either sign, 61 cycles each, apart from the scaling's search | within +/-UFS/2 |
| closed-form taps against the impulse-invariant evaluation (matrix exponential of the integrator chain driven by the SCR pulse), N = 25 and 61 | 1e-9 relative, tap by tap |
| SQNR at N = 25, B_ER = 0, -6 dBFS | 47 dB, 3 dB below the paper's 50 dB |

When the SQNR misses its floor the command prints MODEL SQNR BELOW FLOOR. The planted fault
beta_sign flips the sign of beta and must be caught this way. A model that cannot be built or run,
for example a bisection that does not converge, fails the command with its ModelError.

The x3 bound must not trust the search that scaled the loop, so it runs every input of an even
grid over +/-0.708 (both ends included), 20,000 inputs at a time. We measured how x3 behaves near
its worst input first. Between two changes of the bitstream x3 moves with the held input at
|b1 c1 c2 c3| N^3 / 6, 1638 per unit at N = 61, and the worst input sits just below such a
change. A grid with step h therefore finds the peak to within 1638 h. The grid table of
`python -m lualoopcells.model.study` shifts grids of each size across one step and agrees with
that bound:

| grid points | step (of the largest input) | slope times step | worst shortfall |
|---|---|---|---|
| 100001 | 2e-05 | 2.58% | 2.45% |
| 250001 | 8e-06 | 1.03% | 0.98% |
| 1000001 | 2e-06 | 0.26% | 0.25% |
| 4000001 | 5e-07 | 0.06% | 0.06% |

We take 1,000,001 inputs, which finds the x3 peak to within 0.26%, so a loop whose x3 really
reaches 1.003 of UFS/2 fails the check. With it, `time make check-model` read about 5 s on the
machine that made this note, of which the grid takes about 2 s. Four times as many inputs would
add some 5 s more. tests/test_model.py scales the loop from peaks that are 1.2 and 1.12 times too
small (x3 at 1.08 and 1.008 of UFS/2) and shows that the grid fails both.

In the run of `make check-model` that made this note, the grid found x3 at 0.9000 of UFS/2 for an
input at 99.8636% of the largest, and x1 at 0.9042 at 98.2526%. The SQNR at N = 25, B_ER = 0 and
-6 dBFS was 49.88 dB, and the closed-form taps agreed with the impulse-invariant ones to 2e-15.
