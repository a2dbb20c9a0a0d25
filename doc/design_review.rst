Design review
=============

The integrator is a single-ended active-RC stage around a two-stage Miller op-amp with an NMOS
input pair. Two of its cells are laid out: ``input_pair`` (M1 and M2, 40/2 um each, four fingers
per device in an ABBA row with dummies) and ``current_mirror`` (M8 diode 2/2, M5 tail 5/2 and M7
sink 10/2, in 0.5 um units interdigitated with dummies). The op-amp (``ota``), the reset switch
and the integrator have schematics, the op-amp has its hand sizing (``make sizing``), and the loop,
supply, noise, step and mismatch benches judge the schematics at every corner that the
specification names. The behavioural model of the modulator
and the integrators' component values exist as well. A finding whose part is not built names the
row of ``signoff/pending`` that holds it. "Op-amp" (doc/opamp.md) gives the sizing and its
figures.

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
       model", R*C span). x3 stays within +/-UFS/2 only from 0.66 to 1.06 and runs away from
       1.45, so the integrator needs a capacitor trim (three settings proposed, C, 1.36 C and
       1.85 C). Listed as ``miss:test_study.py::test_x3_bounded_over_rc_span``. Case 1 below
       adds the DAC charge.
   * - 2
     - The resistor body is behavioural and has no thermal noise in ngspice, so the noise bench
       would leave out R, the largest term (8.8 uV at the slow corner).
     - high
     - The bench measures R at the operating point and adds 4kTR over the band.
     - The noise bench reads R1 at the operating point from a 10 mV step of ``vin`` and adds
       its 4kTR over the band. A lone res_xhigh_po read the same way gives 4kTR within 2%
       (``test_lone_resistor_noise_is_its_4ktr``). In ``signoff run signoff/integrator.toml``
       the bench gives 22.4 uV at the slow corner, of which R1 (2.30 Mohm there) is 14.2 uV.
   * - 3
     - The flicker budget was half the kit's. With NOIA 2.5e42 and EF 0.84 a 20 um2 pair gives
       20 to 23 uV over the band and the total 23 to 26 uV against 30 uV.
     - high
     - Pair devices of 80 um2, mirror L of 3 um or more, flicker computed from the kit's
       parameters.
     - The built ``input_pair`` is 80 um2 per device. ``make sizing`` computes the flicker from
       the kit's NOIA and EF and holds the input total at 22.2 uV against 30 uV at the slow
       corner (check 1). The hand density is held against a .noise look-up at 10 Hz within 25%
       in the command and in ``test_hand_flicker_against_noise_analysis``. The noise bench
       gives 22.4 uV at the slow corner, within 1% of the hand sum
       (``test_noise_bench_against_the_hand_sum``).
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
     - The loop bench takes the first falling crossing. ``tests/test_benches.py`` holds the
       measure against made-up loop gains that rise first and fall first
       (``test_rising_crossing_first_gives_the_falling_one``,
       ``test_falling_crossing_first_gives_the_falling_one``). The bench also breaks the loop
       at the op-amp's input and takes the last crossing there. In ``signoff run
       signoff/integrator.toml`` the two agree within 0.05% and 0.02 deg at every corner
       (rows ``unity_gain_frequency_methods`` and ``phase_margin_methods``), and a loop that
       crosses back up would part them (``test_last_crossing_differs_where_the_loop_rises_again``).
   * - 6
     - A second stage sized for a pole at 3 GBW puts M6 0.25 to 0.33 V off the mirror's VSG, 2 to
       3 mV of systematic offset, and 3 or more of 40 samples then miss 5 mV with probability 0.2
       to 0.8.
     - high
     - M6 at the mirror's current density. Systematic offset plus 2.3 sigma held within 5 mV at
       the slow corner.
     - The built ``input_pair`` is common-centroid with dummies. ``make sizing``, check 3: M6
       has four times M4's units, as 2 M7/M5 asks, and abs(systematic) + 2.3 sigma is 4.18 mV
       at the slow corner. The mismatch bench passes 40 of 40 samples at the slow corner in
       ``signoff run signoff/integrator.toml``, with an offset sigma of 1.78 mV, and
       ``make mismatch-500`` gives the 500-sample yield ("Op-amp", Mismatch).
   * - 7
     - With M6 matched, the second pole sits near 2 GBW and the phase margin rests on Rz. At the
       slow corner Rz falls about 12% in silicon while 1/gm6 rises, and Rz = 1/gm6 gives 58 to
       60 deg.
     - medium
     - Rz near 1.5/gm6, margin budgeted at the slow corner with the drift applied by hand, MOS
       nulling resistor as the alternative.
     - ``make sizing``, check 4: 65.5 deg at the slow corner and ibias 1.2 uA with Rz at 0.88
       of its 36 kohm. Rz is 2.3/gm6 there, not 1.5/gm6, because the output's 1.33 pF against
       Cc's 0.9 pF moves the second pole ("Op-amp", Choices). A MOS in triode was tried and
       lost the margin at the slow corner. On the loop bench the worst phase margin is
       62.3 deg (fast corner, ibias 1.8 uA).
   * - 8
     - The SCR DAC's peak current (about 10*Vref/R) flows through C into the op-amp output. With
       a reference near VDD/2 it exceeds the sink and M6 cuts off on every pulse.
     - medium
     - Vref = 0.4 V (UFS 0.8 V peak to peak). The sink must be at least twice the peak plus the
       load current.
     - R1 is now 2 Mohm, so the peak is 2 uA (``tests/test_passives.py``) and the need 4.7 uA.
       ``make sizing``, check 5: M7 sinks 6.1 uA at the worst corner with ibias 1.2 uA, and
       ``test_sink_at_low_bias`` holds the mirror's ratio to the need. The step bench drives
       the DAC's 2 uA pulse into ``sum``. With ibias 1.2 uA M6 keeps 2.05 uA at least (fast
       corner) and ``sum`` moves 38 mV at most (slow), printed by
       ``python -m lualoopcells.benches step --corner fast --ibias 1.2e-6`` and held by
       ``test_m6_stays_on_through_the_dac_pulse_with_ibias_low``.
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
     - The component values put R2 in parallel with Rff1 at 667 kohm, and a test holds the
       rule at 300 kohm (``tests/test_passives.py``). With that load the loop bench gives
       67.0 dB at the slow corner and ibias 1.2 uA, on the schematic.
   * - 11
     - With M8 1.5/2 fed 1.5 uA, M5 6/2 gives a 6 uA tail (3 uA a side) and M7 14/2 mirrors
       14 uA into the second stage, not the 10 uA the plan uses for the sink check.
     - low
     - The op-amp sizing set the mirror to 4, 10 and 20 units of 0.5/2 um, a tail of 2.5 ibias
       and a sink of 5 ibias, and R1 to 2 Mohm, which halves the sink's need.
     - ``make sizing`` gives 15.4 uA with ibias 1.8 uA at the slow corner, and the supply bench
       on the schematic the same (``supply_current_high_bias``).

Second review
-------------

A second reading of the plan raised three cases without simulation. Cases 1 and 2 were then run
on the behavioural model, as tests in ``tests/test_second_review.py`` and in the span tables of
the model study (``make model-study``), and case 3 on the pair study below. All three hold. Each
failing run is kept as a test in ``tests/test_second_review.py`` and listed as a miss in
``signoff/pending``, whose reason carries the rule, until the part that fixes it is built.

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
     - By hand, Cd = Ts/R = 3.125 us / 1 Mohm = 3.1 pF (``python -m lualoopcells.sizing.passives``
       prints 3.125 pF), and 0.708 * 1.66 = 1.18. In the model study's second span table, with
       the input path and integrators at g = 1.66 and the DAC charge fixed, -3 dBFS inputs drive
       x3 to 843 against a bound of 1.
     - still open and listed
     - ``miss:test_second_review.py::test_full_scale_follows_dac_charge``
   * - 2
     - The extended-range correction needs the real integrator gains. The residue passes at
       least integrators 2 and 3, so its scale moves as g squared, and with nominal g in the
       filter the error at the top of the span is 1.8 times the residue. Ten bits need the
       scale to about 0.1%.
     - By hand, 0.66^2 = 0.44 and 1.66^2 = 2.76 (the case rounds it to 2.8), and 2^-10 =
       0.098%. In the model study's first span table at N = 25, with every gain at g = 0.66,
       the 10-bit SQNR is 38.8 dB with the nominal filter, 86.1 dB with the filter at g and
       97.0 dB at nominal. The residue passes all three integrators in the model, and the
       11 dB that the filter at g still loses is close to 20 log10(0.66^3) = -10.8 dB.
     - still open and listed
     - ``miss:test_second_review.py::test_extended_range_uses_measured_gain``
   * - 3
     - ibias has no tolerance in the pin table. With ibias 20% low the weak-inversion pair
       loses gm, the loaded UGF at the slow corner falls from 3.8 MHz to about 3.0 MHz against
       3.2 MHz, and M7's sink falls from 10 to 8 uA, under the 9.5 uA need.
     - In the pair study below, gm falls to 0.808 of nominal at 2.4 uA, so the UGF projects to
       3.07 MHz, under the limit. The op-amp was then sized at 1.2 uA. The loop bench on the
       integrator's schematic gives 3.65 MHz at the slow corner and 1.2 uA
       (``test_ugf_at_low_bias``, which now passes), and M7 sinks 6.1 uA against a need of
       4.7 uA (``test_sink_at_low_bias``).
     - met on the schematic
     - ``integrator:spec:dc_gain_low_bias``, ``integrator:spec:unity_gain_frequency_low_bias``
       and ``integrator:spec:phase_margin_low_bias``, until the layout exists

Note that the UGF projection scales only gm1. With ibias low the second stage also runs 20% lower,
which moves the second pole down. The loop bench reads the phase margin at 1.2 uA: 63.7 deg at
the fast corner is the lowest, against 55 deg.

Case 1 is missed by a span study that maps the spread onto every integrator gain alike, as "On
Continuous-Time Incremental Sigma-Delta ADCs With Extended Range" does in Section V-C, because
the SCR DAC's step does not follow R. A trim that sets R*Cd = Ts on the first integrator restores
the full scale, and a C trim does not. This was derived by hand and not simulated. Case 2 can also
be met digitally with a cancellation filter fitted to the real loop (Section V-D of the same
paper), which ``release2:fir_optimisation`` holds.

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

Findings 11 to 14 of that review belong to the R1 trim, which is not built yet. Finding 15 is
the bias tolerance.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - With ibias 20% low the weak-inversion pair loses 20% of gm, and the slow-corner UGF falls
       from about 3.8 to 3.0 MHz against 3.2 MHz. Rz gm6 falls too, which moves the zero.
     - high
     - The op-amp is sized at 1.2 uA for gain, UGF, phase margin, Rz and the sink, and at
       1.8 uA for the supply current. Project rows at 1.2 uA and 1.8 uA hold the loop and
       supply figures against the same limits.
     - ``make sizing`` checks the UGF at 1.2 uA (3.53 MHz by hand at the slow corner) and the
       supply current at 1.8 uA (15.4 uA). On the schematic the loop bench gives 3.65 MHz,
       67.0 dB and 63.7 deg at worst with ibias 1.2 uA, and 62.3 deg at 1.8 uA
       (``signoff run signoff/integrator.toml --only spec -v``). The mismatch bench passes 40 of
       40 samples at the slow corner with ibias 1.2 uA and with 1.8 uA in the same run. The
       rows stay listed as ``integrator:spec:*_low_bias`` and ``*_high_bias`` until the layout
       exists.
