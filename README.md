# lualoopcells

lualoopcells is a Python library of layout primitives on the SKY130 1.8 V devices. Its first
product is the first integrator of a third-order continuous-time incremental sigma-delta ADC, a
single-ended active-RC integrator built around a two-stage Miller op-amp with an NMOS input pair.
The modulator is clocked at fs = 320 kHz for a 4 kHz signal band, and the supply runs from 1.62 V
to 1.98 V.

Python writes a Magic Tcl script for each cell, and Magic draws it in batch mode with the kit's
device generators. One sizing record per cell feeds both the SPICE netlist and the layout, so the
two views change together.

## First cells

| Cell | Content | Pins | Sizes (lualoopcells/sizing/first_cells.py) |
|---|---|---|---|
| input_pair | M1 and M2, the op-amp's NMOS input pair, in a common-centroid ABBA row with a dummy at each end | d1, d2, g1, g2, s, b | 40/2 um per device, 4 fingers of 10 um |
| current_mirror | the NMOS bias mirror: M8 is the diode fed by `ibias`, M5 the tail source and M7 the second-stage sink, interdigitated with a dummy at each end | g (M8's gate and drain), d5, d7, s, b | 0.5 um units of L = 2 um: M8 4, M5 10, M7 24 (2/2, 5/2, 12/2) |

Each row of fingers has its S/D nets on metal2 tracks below it, its gates on metal2 tracks above
it, and a p-tap strip at the top and bottom, joined in metal1 and labelled `b`. A diode's gate is
joined to its drain strip above the diffusion, so no metal1 lies over a channel. In the mirror,
d7 (the op-amp's output) takes the track nearest the row, then s, then d5, so the output's strips
cross no other track. The nearest track passes the gates' end caps instead, so d7 couples more to
g than to d5. `.venv/bin/python -m lualoopcells.couplings current_mirror` builds the
cell from its record, extracts it with Magic and prints the coupling between each pair of nets:

| Nets | Coupling (fF) |
|---|---|
| d5, d7 | 0.75 |
| d7, g | 5 |

The extracted netlist of `signoff run signoff/integrator.toml --only pex` holds the same values to
the digits that Magic writes.

Each schematic device carries the junction areas and perimeters that the layout draws: every
finger has its own drain and source, 0.29 um long, and the perimeter counts the gate edge as the
kit's models and Magic's extraction do. A test extracts both cells with Magic and holds every
net's total against the schematic.

The build writes build/gds/CELL.gds and build/spice/CELL.spice for every cell. It checks the kit
and every record before any cell is drawn. A record that the kit can't draw (a finger under
0.42 um, L under 0.15 um, an odd finger count in the pair, more than one odd unit count in the
mirror, a finger too wide for the taps to reach, or a missing field) stops the build with an
error, and nothing is drawn. A kit under PDK_ROOT whose Magic setup lacks the sky130 device
generators is refused in the same way. The kit is $PDK where it is set, else sky130A.

## Op-amp and integrator schematics

The op-amp (`ota`), the reset switch, the R1 trim bank and the integrator have schematics and no
layout yet. The build renders them from their sizing records into build/spice, with the loop,
supply, noise, step, mismatch, start-up and reset benches in build/benches. The note "Op-amp" gives the
op-amp's design, its hand sizing and the bench figures.

| Cell | Pins | Content |
|---|---|---|
| ota | inp, inn, out, ibias, vdd, vss | `input_pair` and `current_mirror`, the PMOS load M3/M4, second stage M6, replica M11 and feed M12 (0.65/1.8 um units, 5, 5, 24, 3 and 3), Cc of four 11 um MiM units, and the nulling device Mz (three nfet_01v8_lvt units of 0.7/1.9 um in triode) with its gate diode M10 (one unit) and the replica's sink M9 (6 units of 0.5/2 um) (lualoopcells/sizing/ota.json) |
| reset_switch | d, s, g, b | one nfet_01v8_lvt, 1/1 um (lualoopcells/sizing/switches.py) |
| trim_bank | vin, sum, trim0 to trimN-1, vss | R1 as a string of res_xhigh_po_0p69 segments from vin to the last of N taps, and one nfet_01v8 of 2.1/0.15 um in two fingers from each tap to sum (lualoopcells/sizing/trim.json, switches.py) |
| integrator | vin, sum, out, vcm, reset, ibias, trim0 to trimN-1, vdd, vss | the op-amp with its + input at vcm, the trim bank as R1 from vin to sum, C1 of 16 MiM units of 10 x 10 um from sum to out, and the reset switch across C1 |

The integrator's pins:

| Pin | Direction | Function |
|---|---|---|
| vin | input | signal input, through R1 |
| sum | inout | virtual ground, where the DAC current enters |
| out | output | integrator output |
| vcm | input | reference at vdd/2 |
| reset | input | high closes the switch across C1; held high for one clock period (3.125 us) before each conversion |
| ibias | input | 1.5 uA +/-20% bias current sunk by the block |
| trim0 to trimN-1 | input | R1's tap select, one line a tap |
| vdd, vss | supply | 1.62 V to 1.98 V; vss is the only substrate tie |

The model's trim record, lualoopcells/sizing/trim.json, gives the number of taps N, the ratio
between neighbouring taps and the nominal code. Tap j lies R1 step^(j - nominal) from vin, so the
nominal tap keeps R1 at 2 Mohm. Each segment's length comes from the kit's expression and makes up
the rounding of the segments before it, so every tap meets its target within half a 5 nm grid
step of body. Line trimK high closes the switch of tap K, and exactly one line is high at a time.
The switches' body and the resistors' substrate are on vss.

Every MOS instance carries the junction areas and perimeters of the finger rows that will draw it.
A trim switch has sum on the inner diffusion of its two fingers, so it adds only one diffusion of
half its width to the leakage on sum.

Every bench deck sets `.param code` to the nominal code, code 5 of 14 taps with the committed
record, drives each trim line from its own source, and prints the code as `trim_code`. The rows
`unity_gain_frequency_worst_code` and `phase_margin_worst_code` run the loop bench at the code that
closes the most capacitance onto sum, code 6. `.venv/bin/python -m lualoopcells.sizing.trim_bank`
runs the switch's look-ups at the slow corner and, for information, with ss devices at -40 C and
1.62 V. It prints the candidate switches, the on-resistance and capacitance on sum at every code,
the leakage on sum with the reset switch, and each check with its margin.

`make sizing` runs the op-amp's hand sizing at every corner and prints each review check with
its margin. `.venv/bin/python -m lualoopcells.benches loop --corner slow --ibias 1.2e-6` runs a
bench on the schematics outside sign-off, with the same models and corners, and prints its
figures. Run alone, the step bench also prints M6's least current and Mz's least overdrive and
margin to saturation. `make mismatch-500` runs the mismatch bench over 500 fixed-seed samples at
the slow corner with `signoff sim` and rewrites doc/mismatch_500.md.

`make corners` runs the integrator's loop gain and dc gain at 81 points: the specification's
transistor corners with the resistor and capacitor corners taken apart, and three biases, each
with the output held at three levels. It scales every res_xhigh_po body for its temperature,
which ngspice leaves out, prints the worst figures against their limits and aims, and rewrites
doc/corners.md. It runs 27 decks of nine conditions each on two workers, and it printed a wall time
of 39 to 45 s in runs on two cores (`taskset -c 0,1 make corners`).

## Modulator model

lualoopcells/model holds the behavioural model of the third-order single-bit CIFF+IFF modulator
with its SCR feedback DAC: the NTF synthesis, the loop's coefficients, an exact simulation of
every conversion from reset, the noise-cancellation filter and the extended-range quantiser. It
also holds the R1 trim and its calibration: 14 taps in steps of 1.0717, chosen by the model, the
power-on calibration from the longest tap, and the recalibration slots that follow the
resistor's drift. The coefficients, the first integrator's gain, the trim and the model's checks
are in the note "Modulator model". `make check-model` runs those checks in a few seconds, and
`make model-study` prints the study's tables (SQNR against N and B_ER, the R*C span, the trim
and calibration), redraws doc/figures and times the model.
`.venv/bin/python -m lualoopcells.model.calibration --write` writes the trim that the model
chooses to lualoopcells/sizing/trim.json, from which the integrator's schematic is drawn.

## Getting started

On a fresh machine with the tools below, two commands are needed:

    make
    make test

`make` builds every layout and netlist and runs sign-off. `make test` installs what it needs and
runs the test suite. Both create a virtual environment in .venv and install the project into it
in editable mode, because the package reads its Jinja2 templates from templates/ in this
repository.

The commands in this file and in the notes under doc/ are meant to run as written after these
two. Python commands start with .venv/bin/python, because the packages are installed in .venv
only. A test reads every quoted command and checks its make target, module or sign-off command
without running it. `make help` lists every target.

The whole test suite passes with Python 3.11.7 (numpy 2.4.6, scipy 1.17.1), which is python3 on
the build machine, and with Python 3.13.5 (numpy 2.5.5, scipy 1.18.1), run in a fresh clone with
`make test PYTHON=python3.13` at commit 9e1ad23. PYTHON chooses the interpreter that builds .venv
when .venv does not exist yet.

## Tools

| Tool | Use |
|---|---|
| magic | drawing the cells and writing GDS, DRC and extraction in sign-off |
| netgen | LVS |
| ngspice | the op-amp's hand sizing, the benches run alone, the pair study, the kit checks of the passives, and sign-off's simulations |
| klayout | DRC in sign-off |
| signoff | the project's sign-off command |

The project needs `signoff` and does not ship it. Only its last line `SIGNOFF PASS` means the
design is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list,
signoff/pending. `make` exits 0 after either verdict, so only the last line tells them apart.

The Python packages are numpy, scipy, jinja2 and matplotlib, with pytest for the tests. These are
exactly the packages that the design plan names, and none has been replaced.

## Sign-off

The specification, with its corners and every row, is locked and copied into signoff/. The
configuration signoff/integrator.toml includes it and adds the cells, benches, faults and views.
signoff/pending lists every open item, one row each.

The specification's corners are below, as `.venv/bin/python -m lualoopcells.corner_table` prints
them from signoff/integrator.limits.toml. Res and cap name the kit's corner of the resistors and
MiM capacitors, which move together on this kit.

| Corner | Process | Supply (V) | Temperature (C) | Res and cap |
|---|---|---|---|---|
| typical | tt | 1.8 | 27 | typical |
| slow | ss | 1.62 | 125 | high |
| fast | ff | 1.98 | -40 | low |

Every row is judged on the schematics at every corner that it names until the layout exists. The
project adds its own rows for the bias tolerance of 1.5 uA +/-20%: gain, UGF and phase margin
with ibias at 1.2 uA, phase margin and supply current at 1.8 uA, and the mismatch yield at both,
against the same limits. It also holds the step bench's settling error with ibias at 1.2 uA, and
the gap between the loop bench's two methods for the dc gain, the UGF and the phase margin
("Op-amp", Second methods).

A test case that fails stays in the suite, and its miss is a `miss:` row in signoff/pending that
names the case as `miss:FILE::TEST`, for example
`miss:test_study.py::test_x3_bounded_over_rc_span`. The test suite marks those cases as expected
failures. The marking is strict, so a case that starts passing fails until its row is removed, and
a row that names no existing case fails a run of the whole suite.

Four planted faults run in every sign-off, each a patch in tests/faults applied to a copy:

| Fault | Patch | Must fail |
|---|---|---|
| pair_drains_shorted | the pair's drains joined in the layout generator | lvs |
| beta_sign | beta of the cancellation filter with its sign flipped | `make check-model` |
| compensation_quarter | Cc cut to one of its four units in the op-amp's sizing record | the phase margin on the schematic |
| tail_half | M5's units halved in the mirror's record, which also halves the feed of Mz's gate diode | the phase margin on the schematic |

CI runs .ci/run, which checks the tools, builds every layout and netlist, runs `make test`,
`make sizing`, `make check-model`, `signoff run signoff/integrator.toml` and `make corners`, and
prints signoff/pending at the end. A doc/corners.md that differs from the one `make corners`
writes fails CI.
