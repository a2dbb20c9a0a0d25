Design review
=============

The integrator is a single-ended active-RC stage around a two-stage Miller op-amp with an NMOS
input pair. Two of its cells are laid out: ``input_pair`` (M1 and M2, 40/2 um each, four fingers
per device in an ABBA row with dummies) and ``current_mirror`` (M8 diode 2/2, M5 tail 5/2 and M7
sink 12/2, in 0.5 um units interdigitated with dummies). The op-amp (``ota``), with its nulling
device Mz biased from a replica of its second stage, the reset switch, the R1 trim bank
(``trim_bank``) and the integrator have schematics, the op-amp has its hand sizing (``make
sizing``), the model chooses the trim and calibrates it, and the loop, supply, noise, step,
mismatch and start-up benches judge the schematics at every corner that the specification names.
``make corners`` runs the loop bench at 81 points of transistor, resistor and capacitor corners
and bias, with the output at three levels and the resistor's drift applied by hand, and writes
the note "Loop figures over the corners". The behavioural model of the modulator
and the integrators' component values exist as well. A finding whose part is not built names the
row of ``signoff/pending`` that holds it. The note "Op-amp" gives the sizing. The note "Op-amp
figures", which ``make opamp-figures`` writes, gives every figure of the hand sizing and of the
benches run alone.

Findings on the plan
--------------------

The first ten rows are the findings of "Design review of the integrator plan". Row 11 is ours.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Finding and failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - 1
     - In use R*C moves far more than across the locked corners. Process and the resistor's
       -2.5e-3/K coefficient (which ngspice drops) put g = 1/(R*C), relative to nominal, at 0.66
       to 1.66. There a fixed loop's out-of-band gain moves from 1.29 to 2.14 with every path
       scaled, and up to 3.95 with the DAC charge fixed, and x3 leaves +/-UFS/2.
     - high
     - Model study over the hand-computed span, with a capacitor trim if the loop fails there.
     - The model study (``make model-study``) sweeps g and prints the gains above ("Modulator
       model", R*C span). Untrimmed, x3 stays within +/-UFS/2 only from 0.66 to 1.06 and runs
       away from 1.45 (``test_untrimmed_x3_leaves_its_bound_over_rc_span``). Case 1 below adds
       the DAC charge, which rules out a capacitor trim, so the integrator trims R1 instead
       (findings 11 to 14). At the code of its calibration x3 stays within UFS/2 at g = 0.66 and
       1.66 (``test_x3_bounded_over_rc_span``, which now passes).
   * - 2
     - The resistor body is behavioural and has no thermal noise in ngspice, so the noise bench
       would leave out R, the largest term (8.8 uV at the slow corner).
     - high
     - The bench measures R at the operating point and adds 4kTR over the band.
     - The noise bench reads R1 at the operating point from a 10 mV step of ``vin`` and adds
       its 4kTR over the band. A lone res_xhigh_po read the same way gives 4kTR within 2%
       (``test_lone_resistor_noise_is_its_4ktr``). With ibias 1.5 uA the bench gives 22.4 uV at
       the slow corner, of which R1 (2.31 Mohm there) is 14.3 uV ("Op-amp figures", Noise).
   * - 3
     - The flicker budget was half the kit's. With NOIA 2.5e42 and EF 0.84 a 20 um2 pair gives
       20 to 23 uV over the band and the total 23 to 26 uV against 30 uV.
     - high
     - Pair devices of 80 um2, mirror L of 3 um or more, flicker computed from the kit's
       parameters.
     - The built ``input_pair`` is 80 um2 per device. ``make sizing`` computes the flicker from
       the kit's NOIA and EF and holds the input total at 22.2 uV against 30 uV at the slow
       corner (check 1). The hand density is held against a .noise look-up at 10 Hz within 25%
       in the command and in ``test_hand_flicker_against_noise_analysis``. With ibias 1.2 uA,
       the hand sum's bias, the noise bench gives 22.9 uV at the slow corner, 3% above the hand
       sum ("Op-amp figures", Noise), and ``test_noise_bench_against_the_hand_sum`` holds the
       two within 20%.
   * - 4
     - The PMOS mirror's VSG is 1.05 to 1.25 V, so at the slow corner the pair keeps only 0.25 to
       0.3 V of VDS, not 0.7 V.
     - medium
     - Headroom computed from the kit at every corner and held at 0.18 V or more.
     - ``make sizing``, check 2: the pair keeps 0.377 V at the slow corner, 0.408 V at the
       typical and 0.466 V at the fast, with ibias 1.2 uA. Tests just inside and past 0.18 V
       are in ``tests/test_opamp_sizing.py``.
   * - 5
     - The integrate-mode loop gain crosses 0 dB twice. A first-crossing measure from 1 Hz finds
       the rising one and fails the UGF row for a measurement reason.
     - medium
     - The bench measures the falling crossing.
     - The loop bench takes the first falling crossing. ``tests/test_measures.py`` holds the
       measure against made-up loop gains that rise first and fall first
       (``test_rising_crossing_first_gives_the_falling_one``,
       ``test_falling_crossing_first_gives_the_falling_one``), and both measures against pole
       chains of known margin within 0.01 deg (``test_margin_of_a_pole_chain``). The bench
       also breaks the loop at the op-amp's input and takes the last crossing there. In ``signoff run
       signoff/integrator.toml`` the rows ``unity_gain_frequency_methods`` and
       ``phase_margin_methods`` hold the two together at the nominal bias. At every corner and
       bias they agree within 0.0316% and 0.0083 deg ("Op-amp figures", Second methods), and a
       loop that crosses back up would part them
       (``test_last_crossing_differs_where_the_loop_rises_again``).
   * - 6
     - A second stage sized for a pole at 3 GBW puts M6 0.25 to 0.33 V off the mirror's VSG, 2 to
       3 mV of systematic offset, and 3 or more of 40 samples then miss 5 mV with probability 0.2
       to 0.8.
     - high
     - M6 at the mirror's current density. Systematic offset plus 2.3 sigma held within 5 mV at
       the slow corner.
     - The built ``input_pair`` is common-centroid with dummies. ``make sizing``, check 3: M6
       has 24/5 of M4's units, as 2 M7/M5 asks, and abs(systematic) + 2.3 sigma is 4.18 mV
       at the slow corner. Sign-off runs the mismatch bench on 40 samples at the slow corner
       (row ``mismatch_yield``). ``make mismatch-500`` passes 498 of 500 samples with an offset
       sigma of 1.783 mV ("Mismatch yield at the slow corner, 500 samples", Results).
   * - 7
     - With M6 matched, the second pole sits near 2 GBW and the phase margin rests on Rz. At the
       slow corner Rz falls about 12% in silicon while 1/gm6 rises, and Rz = 1/gm6 gives 58 to
       60 deg.
     - medium
     - Rz near 1.5/gm6, margin budgeted at the slow corner with the drift applied by hand, MOS
       nulling resistor as the alternative. The resistor Rz was later replaced by the MOS
       nulling device Mz with a replica bias (findings 17, 19 and 20).
     - ``make sizing``, check 4: the hand phase margin with Rz = 1/gds of Mz at the slow and
       fast corners and ibias 1.2 and 1.8 uA is 67.4 deg at worst (fast corner, ibias 1.8 uA).
       Rz is 3.00/gm6 at the slow corner and 1.2 uA, not 1.5/gm6, because the output's load
       against Cc moves the second pole and Mz is sized near the margin's maximum at the fast
       corner ("Op-amp", Choices). On the loop bench the worst phase margin is 67.8 deg (fast
       corner, ibias 1.8 uA). ``make corners`` applies the resistor's drift by hand (finding
       16).
   * - 8
     - The SCR DAC's peak current (about 10*Vref/R) flows through C into the op-amp output. With
       a reference near VDD/2 it exceeds the sink and M6 cuts off on every pulse.
     - medium
     - Vref = 0.4 V (UFS 0.8 V peak to peak). The sink must be at least twice the peak plus the
       load current.
     - R1 is now 2 Mohm, so the peak is 2 uA (``tests/test_passives.py``) and the need
       4.67 uA. ``make sizing``, check 5: with ibias 1.2 uA M7 sinks 7.28 uA at the fast corner,
       its least, and ``test_sink_at_low_bias`` holds the mirror's ratio to the need. The step
       bench drives the DAC's 2 uA pulse into ``sum``. With ibias 1.2 uA M6 keeps 3.38 uA at
       least (fast corner) and ``sum`` moves 32.5 mV at most (slow corner) ("Op-amp figures",
       Step). ``test_m6_stays_on_through_the_dac_pulse_with_ibias_low`` holds M6 on at the slow
       corner.
   * - 9
     - The stretch modulator row has no corner list, so every sign-off pass runs the
       transistor-level modulator at three corners, and CI had no time for it.
     - medium
     - A 10 min budget line timed on 2 cores before it lands, the fewest conversions that
       resolve 3 dB, and a short own command for the DAC polarity fault.
     - None yet. ``stretch:modulator_sqnr_shortfall``, ``fault:dac_polarity``.
   * - 10
     - The DC gain at the slow corner falls to 60 dB if the next integrator's input and
       feedforward resistors in parallel drop to about 150 kohm.
     - low
     - The model keeps that load at 300 kohm or more.
     - The component values put R2 in parallel with Rff1 at 666.7 kohm
       (``.venv/bin/python -m lualoopcells.sizing.passives``), and a test holds the rule at
       300 kohm (``tests/test_passives.py``). With that load the loop bench gives 68.0 dB at the
       slow corner and ibias 1.2 uA, on the schematic ("Op-amp figures", Loop).
   * - 11
     - With M8 1.5/2 fed 1.5 uA, M5 6/2 gives a 6 uA tail (3 uA a side) and M7 14/2 mirrors
       14 uA into the second stage, not the 10 uA the plan uses for the sink check.
     - low
     - The op-amp sizing set the mirror to 4, 10 and 24 units of 0.5/2 um, a tail of 2.5 ibias
       and a sink of 6 ibias, and R1 to 2 Mohm, which halves the sink's need.
     - With ibias 1.8 uA the hand sizing gives 20.03 uA at the slow corner, and the supply
       bench on the schematic 20.03 uA as well ("Op-amp figures", Supply current). Sign-off holds
       it in the row ``supply_current_high_bias``.

Second review
-------------

A second reading of the plan raised three cases without simulation. Cases 1 and 2 were then run
on the behavioural model, as tests in ``tests/test_second_review.py`` and in the span tables of
the model study (``make model-study``), and case 3 on the pair study below. All three hold. The
failing runs of cases 1 and 2 were listed as misses until the R1 trim was built. They now run the
trimmed, calibrated chip and pass, and the untrimmed runs stay as tests that show the failure.

.. list-table::
   :header-rows: 1
   :widths: 4 32 36 10 18

   * - No.
     - Case
     - What the short run showed
     - Outcome
     - Pending rows
   * - 1
     - The SCR DAC's charge is Cd*Vref and the input's is vin*Ts/R, equal only at nominal. At
       1/(R*C) = 1.66 of nominal a -3 dBFS input acts as 1.18 of full scale and the loop
       overloads. A span study that scales g, or a C trim, moves input and DAC together and
       misses it.
     - By hand, Cd = Ts/R1 = 3.125 us / 2 Mohm = 1.5625 pF
       (``.venv/bin/python -m lualoopcells.sizing.passives`` prints Cd = 1.562 pF), and
       0.708 * 1.66 = 1.18. In the model study's second span table, with
       the input path and integrators at g = 1.66 and the DAC charge fixed, -3 dBFS inputs drive
       x3 to 841 against a bound of 1 (``test_untrimmed_loop_runs_away_with_the_dac_charge_fixed``).
       With the R1 trim at the code of its calibration and 0.4 K of drift, the same inputs keep x3
       within the bound (``test_full_scale_follows_dac_charge``).
     - met in the model by the R1 trim
     - none
   * - 2
     - The extended-range correction needs the real integrator gains. The residue passes at
       least integrators 2 and 3, so its scale moves as g squared, and with nominal g in the
       filter the error at the top of the span is 1.8 times the residue. Ten bits need the
       scale to about 0.1%.
     - By hand, 0.66^2 = 0.44 and 1.66^2 = 2.76 (the case rounds it to 2.8), and 2^-10 =
       0.098%. In the model study's first span table at N = 25, with every gain at g = 0.66,
       the 10-bit SQNR is 38.8 dB with the nominal filter, 86.1 dB with the filter at g and
       97.0 dB at nominal. The residue passes all three integrators in the model, and the
       11 dB that the filter at g still loses is close to 20 log10(0.66^3) = -10.8 dB. With the R1
       trim the chip at g = 0.66 runs at k_r = 0.933, and its filter takes the measured k_r and
       k_r squared (``test_extended_range_uses_measured_gain``, which now passes).
     - met in the model by the R1 trim and its calibration
     - none
   * - 3
     - ibias has no tolerance in the pin table. With ibias 20% low the weak-inversion pair
       loses gm, the loaded UGF at the slow corner falls from 3.8 MHz to about 3.0 MHz against
       3.2 MHz, and M7's sink falls from 10 to 8 uA, under the 9.5 uA need.
     - In the pair study below, gm falls to 0.808 of nominal at 2.4 uA, so the UGF projects to
       3.07 MHz, under the limit. The op-amp was then sized at 1.2 uA. The loop bench on the
       integrator's schematic gives 3.85 MHz at the slow corner and 1.2 uA ("Op-amp figures",
       Loop, and ``test_ugf_at_low_bias``, which now passes). M7 sinks 7.28 uA at the fast
       corner, its least, against a need of 4.67 uA (``test_sink_at_low_bias``).
     - met on the schematic
     - ``integrator:spec:dc_gain_low_bias``, ``integrator:spec:unity_gain_frequency_low_bias``
       and ``integrator:spec:phase_margin_low_bias``, until the layout exists

Note that the UGF projection scales only gm1. With ibias low the second stage also runs 20% lower,
which moves the second pole down. The loop bench reads the phase margin at 1.2 uA, and the lowest
is 72.3 deg at the fast corner, against 55 deg.

Case 1 is missed by a span study that maps the spread onto every integrator gain alike, as "On
Continuous-Time Incremental Sigma-Delta ADCs With Extended Range" does in Section V-C, because
the SCR DAC's step does not follow R. A trim that sets R*Cd = Ts on the first integrator restores
the full scale, and a C trim does not. Case 2 can also be met digitally with a cancellation
filter fitted to the real loop (Section V-D of the same paper), which ``release2:fir_optimisation``
holds.

Pair gm against ibias
---------------------

The deck ``doc/studies/pair_gm_bias.spice`` holds one pair device (nfet_01v8, W = 40 um, L = 2 um,
four fingers) at the ``ss`` section of the combined library and 125 C. The gate is at vcm = 0.81 V,
the drain at 0.55 V (VDD = 1.62 V less the mirror's 1.07 V VSG) and the body at vss. A current
source from the source node to vss sets the drain current. It runs alone with ``ngspice -b`` once
``PDK_ROOT`` and ``PDK`` are set, and ``tests/test_second_review.py`` runs it in the test suite.
The UGF column is 3.8 MHz scaled by gm, and the sink column is 14 uA scaled by ibias. The study
keeps the plan's tail of 4 ibias and sink of 14 uA at 1.5 uA, which the op-amp sizing has since
replaced.

.. list-table::
   :header-rows: 1

   * - ibias
     - Pair current
     - gm
     - gm/Id
     - VDS
     - Projected UGF
     - M7 sink
   * - 1.2 uA
     - 2.4 uA
     - 43.8 uS
     - 18.3 /V
     - 0.268 V
     - 3.07 MHz
     - 11.2 uA
   * - 1.5 uA
     - 3.0 uA
     - 54.2 uS
     - 18.1 /V
     - 0.278 V
     - 3.80 MHz
     - 14.0 uA
   * - 1.8 uA
     - 3.6 uA
     - 64.4 uS
     - 17.9 /V
     - 0.286 V
     - 4.51 MHz
     - 16.8 uA

The gm/Id of 18/V matches the plan's figure at 125 C. It falls only 2% over the range, so gm
follows the current almost in proportion.

Review of the trim and calibration plan
---------------------------------------

Findings 11 to 14 belong to the R1 trim, which is built in the model
(``.venv/bin/python -m lualoopcells.model.calibration``, "Modulator model", R1 trim and gain
calibration) and in the integrator's schematic. Finding 15 is the bias tolerance.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - The first calibration runs at the power-on code. At the nominal code k reaches 1.32 at
       25 C and 1.69 at 125 C, where the loop with a fixed DAC charge runs away, so the reading is
       meaningless.
     - high
     - The trim resets to the longest tap, code 13 of 14, where k_r lies from 0.385 to 0.974
       over the span. The first pair runs at N = 200 with the nominal filter, the code is
       confirmed by a second pair, and the chip's filter keeps the confirmed k_r.
     - The command runs the start-up at 67 values of g from 0.6696 to 1.6947 (k_r from 0.385 to
       0.974 at power-on). Every run settles in the band, with a gain error of 4.1e-8 at most.
       ``make check-model`` runs both ends of the span, ``test_start_up_states_stay_bounded``
       holds the states within UFS/2 over the first 200 cycles, and the tests of
       ``tests/test_calibration.py`` hold the sequence at a setting just past the ceiling, with
       readings either side of an edge, with garbled and out-of-range readings and with a search
       that does not settle.
   * - 12
     - A 3-bit trim with uniform steps leaves k_r from 0.91 to 1.09, while the fixed-DAC loop is
       bounded only to about k = 1.0. Rounding to the nearest code breaks the x3 bound, and
       rounding down leaves no room for the 0.25%/K drift.
     - high
     - Taps in geometric steps with a count and a step from the model. The code is picked with
       the largest k_r at or below 1, and the states are scaled up to the top of the band that
       the drift allowance leaves.
     - The model sets a drift allowance of 0.1% (0.40 K), a floor of k_r = 0.930, 14 taps and a
       step of 1.0717. With 13 taps the floor is missed, and twice the allowance needs 16 taps.
       The top of the band is 1.0011, not the plan's 1.05, because the residue weight bounds the
       drift first. Scaling to 1.0011 costs 0.04 dB at nominal, against 7.7 dB for 1.05. x3 stays
       within UFS/2 up to k_r = 1.018, and ``make check-model`` holds it within UFS/2 on its
       grid at the top of the band. ``test_record_is_the_model_choice`` holds the record to the
       model.
   * - 13
     - The residual after an R trim is a full-scale gain error that caps the raw SQNR (0.25%
       gives 52 dB), and the filter also needs k_r squared for the residue, which a one-point
       calibration does not measure.
     - high
     - Two-point calibration from one reference, filter with k_r and k_r squared, SQNR given
       fitted and raw, and the gain error after calibration on its own.
     - Over the span, against 3 dB under the figure at k_r = 1: fitted 51.52 dB (B_ER = 0) and
       94.70 dB (B_ER = 10) with 0.4 K of drift either way, raw 47.16 and 95.11 dB at
       calibration, and all four meet it. The gain error after calibration is 4.1e-8 in the
       model and 2.0e-5 after a recalibration slot of N = 25 conversions. Between two slots the
       raw figure is capped by the drift, 60 dB at 0.1%.
       ``test_filter_with_measured_gain_is_the_spread_loops_own`` holds the filter against the
       spread loop's own, and ``test_extended_range_uses_measured_gain`` the 10-bit SQNR at
       g = 0.66.
   * - 14
     - Series segments shorted by switches put closed switches away from vcm, where at ss and
       125 C the on-resistance rises 4.4 times for +100 mV (-59 dB THD at -3 dBFS), and each
       closed 116 um switch puts 0.48 pF on ``sum``, up to 12% off the UGF at codes no bench runs.
     - medium
     - Tap-select string with one switch a tap, each with one end at ``sum``; switches sized for
       the drift of their on-resistance, not its value; the loop bench also at the code with the
       most capacitance on ``sum``.
     - The ``trim_bank`` cell holds the string and 14 switches of 2.1/0.15 um in two fingers,
       ``sum`` on the inner diffusion. ``.venv/bin/python -m lualoopcells.sizing.trim_bank``
       gives, at the slow corner, 15.9 kohm at vcm, a drift of 908 ohm over vcm +/- Vref against
       1014 ohm (1% of the shortest tap's 101 kohm step), 8.95 pA of leakage a switch against
       10 pA, and 79.4 fF on ``sum`` at the worst code, 6, against 45 to 79 fF over the codes.
       The bank and the reset switch leak 0.990 mV into ``sum`` through R1 against 1 mV
       (finding 21 of the review of the drift-robust compensation).
       At code 6 the loop bench gives 3.85 MHz and 67.7 deg at worst over the corners and
       biases ("Op-amp figures", Worst trim code), against the 3.2 MHz and 55 deg of the rows
       ``unity_gain_frequency_worst_code`` and ``phase_margin_worst_code``. With ss devices at
       -40 C and 1.62 V the switch reaches 139 kohm and drifts 249% of a step, which no
       nfet_01v8 within the leakage limit meets. The row
       ``miss:test_trim_bank.py::test_switch_drift_holds_with_ss_devices_cold`` lists it.
   * - 15
     - With ibias 20% low the weak-inversion pair loses 20% of gm, and the slow-corner UGF falls
       from about 3.8 to 3.0 MHz against 3.2 MHz. Rz gm6 falls too, which moves the zero.
     - high
     - The op-amp is sized at 1.2 uA for gain, UGF and the sink, at 1.2 and 1.8 uA for the
       phase margin and the nulling device Mz, and at 1.8 uA for the supply current. Project
       rows at 1.2 uA and 1.8 uA hold the loop and supply figures against the same limits.
     - ``make sizing`` checks the UGF at 1.2 uA (3.65 MHz in the hand model at the slow corner) and the
       supply current at 1.8 uA (20 uA). On the schematic the loop bench gives 3.85 MHz,
       68.0 dB and 72.3 deg at worst with ibias 1.2 uA, and 67.8 deg at 1.8 uA ("Op-amp
       figures", Loop). Sign-off also runs the mismatch bench on 40 samples at the slow corner
       with each of the two biases (rows ``mismatch_yield_low_bias`` and
       ``mismatch_yield_high_bias``). The rows stay listed as ``integrator:spec:*_low_bias`` and
       ``*_high_bias`` until the layout exists.

Review of the op-amp and its compensation
-----------------------------------------

Findings 16 and 17 are those of "Design review of the integrator plan", section "Review of the
op-amp on its schematic", and findings 19 and 20 those of its section "Review of the drift-robust
compensation". The failing cases are the review's own runs, on the first sizing with a
res_xhigh_po Rz (16 and 17) and on the feasibility netlist of the replica bias (19 and 20). The
note "Op-amp" (Compensation over the corners) gives the design that answers them.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
   * - 16
     - ngspice drops the res_xhigh_po card's temperature coefficient (-2.47e-3/K at 2 kohm/sq),
       because the combined library writes the body as an expression. A lone 2 Mohm body reads
       1.999 Mohm at 125 C, where the card gives 0.78 of its 27 C value. With the drift applied
       by scaling L, the fast corner at 1.8 uA fell from 62.3 to 57.1 deg, and the slow corner
       at 1.2 uA from 3.65 to 3.34 MHz and from 67.0 to 65.5 dB.
     - high
     - ``make corners`` renders the cells and the loop deck with the body of every
       res_xhigh_po_0p69 scaled by the card's drift at the corner's temperature and the
       resistor corner's sheet, and holds the dc gain, UGF and phase margin to the
       specification's limits. It never changes a signed-off netlist. The op-amp holds no
       resistor any more (finding 17), so the drift reaches the loop through R1, R2 and Rff1.
     - CI runs ``make corners`` after sign-off and fails when the note "Loop figures over the
       corners" differs from a fresh run. ``tests/test_corners.py`` holds the drift factor
       against the card by hand at three sheets and three temperatures
       (``test_drift_factor_is_the_cards_by_hand``), refuses a card that the kit does not give
       exactly once (``test_a_card_that_is_not_found_once_is_refused``), a resistor of another
       width and one without its length, and drifts the deck and the cells once at the
       corner's temperature (``test_deck_and_cells_drift_once_at_the_corners_temperature``). As
       a second method, a lone resistor scaled the same way meets the card's formula by hand
       within 0.2% at 125 C and -40 C, at 0.78 and 1.17 of its 27 C value
       (``test_drifted_lone_resistor_meets_the_cards_formula``).
   * - 17
     - Resistor and capacitor process vary apart, and sign-off pairs them. With the drift, over
       81 points of MOS, res and cap corners and ibias, the res_xhigh_po Rz left 32.8 deg at
       ff, res high, cap low and 1.8 uA. No rescale of Rz and Cc, no larger M6 and M7 and no
       other kit resistor held 60 deg and 3.5 MHz together.
     - high
     - The nulling resistor is Mz, three nfet_01v8_lvt units of 0.7/1.9 um in triode. Its gate
       comes from a replica of M6 (M11, with M10, M12 and M9), so Rz follows 1/gm6 over
       process, temperature and bias. The own corner run takes the res and cap corners apart.
     - Over the 81 points and three output levels ``make corners`` gives worst figures of
       63.17 dB (slow, res low, cap low, 1.2 uA, vcm - 0.45 V), 3.545 MHz (slow, res low, cap
       high, 1.2 uA, vcm + 0.45 V) and 66.36 deg (fast, res high, cap low, 1.8 uA, vcm - 0.45 V),
       against limits of 60 dB, 3.2 MHz and 55 deg and aims of 63 dB, 3.5 MHz and 60 deg ("Loop
       figures over the corners", Worst figures). ``tests/test_corners.py`` holds the models of
       a transistor corner with the res and cap corners apart
       (``test_models_of_a_mos_corner_with_res_and_cap_apart``), the worst pick in both orders
       (``test_worst_pick_in_both_orders``), a point just past each limit
       (``test_a_point_just_past_a_limit_fails``) and a deck that fails
       (``test_command_fails_a_deck_that_fails_and_runs_every_other``). In the hand sizing Rz
       gm6 stays between 2.88 and 3.02 over the corners and both biases ("Op-amp figures",
       Replica).
   * - 19
     - At -40 C the feasibility sizing left Mz about 80 mV below threshold. With the output at
       vcm - 0.45 V (fast corner, 1.2 uA) the load current takes 1.2 uA from M6, the first
       stage's output moves 16 mV against the replica, Mz goes from 43 to 67 kohm while gm6
       falls 13%, and the phase margin falls from 65.2 to 40.4 deg. The loop bench and the
       81-point run held the output at vcm, so neither saw it.
     - high
     - Mz and M10 run above threshold at every corner and bias, with the margin of finding 20.
       ``make sizing`` holds M11 at M6's current density, the replica's tracking and the
       headroom of the feed M12 and the sink M9 (checks 6, 7 and 9). The loop bench holds the
       output at vcm + out_offset, own rows run it 0.45 V either side of vcm, and ``make
       corners`` runs all three levels. The plan's overdrive near 0.15 V is not reached
       (finding 20).
     - In the sign-off run of this commit, on the schematic, ``dc_gain_output_swing`` gives
       66.26 dB (slow, 1.2 uA, vcm - 0.45 V) against 60 dB,
       ``unity_gain_frequency_output_swing`` 3.635 MHz (slow, 1.2 uA, vcm + 0.45 V) against
       3.2 MHz and ``phase_margin_output_swing`` 66.50 deg (fast, 1.8 uA, vcm - 0.45 V) against
       55 deg. ``make corners`` puts its worst phase margin at vcm - 0.45 V as well (finding
       17). ``make sizing``, check 7: the replica is 5.93 mV from the first stage's output at
       worst (slow, ibias 1.2 uA) against 15 mV. Check 9: the feed keeps 0.07 V over vdsat at
       worst (slow, ibias 1.8 uA) against 0.05 V. Through the step bench's input step and DAC
       pulses Mz stays in triode at every corner, with 0.038 V of overdrive and 0.008 V of
       margin to saturation at least ("Op-amp figures", Step). ``tests/test_opamp_sizing.py``
       holds checks 7 and 9 just either side of their limits
       (``test_replica_checks_at_their_limits``), and ``tests/test_benches.py`` holds the own
       rows' settings (``test_own_row_has_its_limits_corners_and_samples``).
   * - 20
     - Mismatch in Mz's gate drive (M11 against M6, M10 against Mz, feed against sink) spread the
       phase margin with a 9.6 deg sigma at the fast corner and 1.5 uA. Nine of 40 samples fell
       under 55 deg, the least to 22.1 deg. The mismatch bench printed no margin and ran at the slow
       corner only, where the least was 64.9 deg.
     - high
     - ``make sizing`` holds Mz 6 sigmas of its gate-drive error or more above threshold
       (check 8), with the sigma from the kit's coefficients for the four matched pairs (Mz
       and M10, M11 and M6, M12 and M3, M9 and M8). Mz is sized near the maximum of the phase
       margin against Rz at the fast corner, so a drive error moves the margin least. M11 has
       three units, and M10 is of Mz's unit and will be drawn beside it. The mismatch bench
       prints each sample's phase margin in integrate and reset modes, and own rows hold it
       over 40 samples at the slow and fast corners with ibias 1.2 and 1.8 uA.
     - In the sign-off run of this commit ``phase_margin_mismatch`` and
       ``phase_margin_reset_mismatch`` give 60.61 and 58.24 deg in their least sample, both at
       the fast corner with 1.8 uA in sample 31 of 40, against 55 deg. ``make sizing``, check 8:
       6.48 sigma at worst (fast, ibias 1.2 uA) against 6 sigma. The overdrive there is
       0.072 V, short of the plan's 0.15 V, and the three trials of ``test_overdrive_trial``
       raise the least overdrive to 0.078, 0.110 and 0.102 V but each fails a check ("Op-amp",
       Compensation over the corners). In runs during sizing that are not kept, Mz of 2 units
       with Cc of 6 units of 10.5 um left 38.5 deg in the least of 40 samples at the fast
       corner. ``tests/test_opamp_sizing.py`` holds the gate-drive sigma by hand
       (``test_gate_drive_sigma_by_hand``) and check 8 at its limit and in both orders
       (``test_overdrive_check_at_its_limit``,
       ``test_overdrive_check_names_the_worst_in_both_orders``), and ``tests/test_benches.py``
       holds the reset-mode margin against the loop bench's
       (``test_mismatch_reset_margin_matches_the_loop_benchs``). M10 has no layout yet
       (``cell:ota``).
   * - 21
     - The nfet_01v8 reset switch, its VGS vdd/2, left 312 mV on C1 one period after reset from
       vcm + 0.45 V at ss, -40 C, 1.62 V.
     - high
     - nfet_01v8_lvt of 1/1 um.
     - Rows ``reset_residue`` and ``reset_residue_supply_temperature``.
