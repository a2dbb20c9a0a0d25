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
height, which is why its equation 38 carries a factor tau. Here k = kER a1 c1 c2 c3, and the
closed forms of alpha, beta and gamma (equations 35 to 37) are used as printed.

## Coefficients

The NTF has its three zeros at dc and the poles of a maximally flat (Butterworth) high-pass whose
cutoff is found by bisection for an out-of-band gain of 1.5. The poles are 0.6610, 0.7693-0.2838j, 0.7693+0.2838j. The
integrator gains are then chosen so that the sampled loop filter equals 1/NTF - 1, and each state
is scaled to peak at 0.9 of UFS/2 over every held input up to -3 dBFS and 61 cycles. The peaks
are sharp in the input (the worst x3 comes from an input within 0.1% of the largest), so the
search packs inputs near both ends of the range and refines around the worst ones.

The table below was printed by `python -m lualoopcells.model.report`.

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

## Checks

`make check-model` runs the model's own checks in a few seconds:

| Check | Limit |
|---|---|
| out-of-band gain of the synthesised NTF | 1.5 within 1e-6 |
| sampled loop filter against 1/NTF - 1, 200 samples | 1e-9 relative |
| x3 peak up to -3 dBFS, on another search grid than the scaling's | within +/-UFS/2 |
| closed-form taps against the impulse-invariant evaluation (matrix exponential of the integrator chain driven by the SCR pulse), N = 25 and 61 | 1e-9 relative, tap by tap |
| SQNR at N = 25, B_ER = 0, -6 dBFS | 47 dB, 3 dB below the paper's 50 dB |

When the SQNR misses its floor the command prints MODEL SQNR BELOW FLOOR. The planted fault
beta_sign flips the sign of beta and must be caught this way.

In the run that made this note, the SQNR at N = 25, B_ER = 0 and -6 dBFS was 49.88 dB, and the
closed-form taps agreed with the impulse-invariant ones to 2e-15.
