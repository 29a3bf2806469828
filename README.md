# power-keel

power-keel is a Python tool that sizes bandgap-derived current references from their equations, draws their layout on IHP SG13G2 and hands them to sign-off. Its first design is keel_iref, a trimmed 10 uA reference for 2.5 to 3.6 V and -40 to 125 C, built as a low-voltage folded bandgap in current mode.

The first block built is keel_bjt, the npn13G2 array of the bandgap core. It is a 5 x 5 array with Q1 (one unit) in the centre, Q2 (eight units) around it and sixteen dummy units in the outer ring, all inside a p+ guard ring to VSS.

| Port | Net |
|---|---|
| QA | collector and base of Q1 |
| QB | collector and base of the units of Q2 |
| VSS | every emitter, the dummies and the guard ring |

The ports sit on Metal4 at the right-hand edge. Layout and schematic (netlist/keel_bjt.spice) are both generated from design/sizing.json, which the sizer's first cut writes (see below).

The resistors of the core sit in keel_res, one row of unit segments of 0.5 um by 14 um. R0 (from B to QB) and the two R1 (from A and from B to VSS) are series chains of segments, dealt out in mirrored pairs from both ends of the row, so that all three share one centroid. A dummy segment closes each end, and a p+ ring to VSS encloses the row. With the sizing of the corner search (`resistors` in design/sizing.json) the row holds 66 rppd segments of 7249.4 ohm and 5 rsil segments of 206.5 ohm, at res_typ and 27 C as `power-keel physics` prints them: 4 rppd and 1 rsil for R0 (29.2 kohm), 30 rppd and 2 rsil for each R1 (217.9 kohm), and two rppd dummies. design/sizing.json may give each resistor a series mix of rppd, rsil and rhigh, and the generator lays out any mix it names. Two such mixes (tests/cases/sizing_mix_rhigh.json and sizing_mix_rsil.json) are built as the cells keel_res_rhigh and keel_res_rsil and go through DRC, LVS and extraction with the rest.

keel_core places keel_bjt above keel_res and joins them on Metal4 straps at the right edge. It is 126.6 um by 82.8 um, the bounding box of the top cell of build/gds/keel_core.gds as `power-keel core` writes it, read with the klayout module.

| Port | Net |
|---|---|
| A | collector and base of Q1, top of R1 of A |
| B | top of R0 and of R1 of B |
| QB | collector and base of Q2, bottom of R0 |
| VSS | emitters, dummies, both guard rings and the bottom of each R1 |

## Getting started

ngspice, KLayout and the kit must be on the machine (see Tools the project needs). A new user then runs these commands from the project's folder, in this order.

| Step | Command | What it does | Time |
|---|---|---|---|
| 1 | `python3 -m venv venv && . venv/bin/activate` | a virtual environment of the project's own | |
| 2 | `pip install .` | installs the command `power-keel` with the packages it uses: laygo2 0.6.9, numpy, scipy, sympy, optuna, PyYAML, matplotlib and the klayout module | 23 s |
| 3 | `make gmid` | the gm/ID tables in build/gmid, which the first cut reads, so it must run before the first cut | 5.6 s, of which 1.4 s is the sweep |
| 4 | `power-keel size --first-cut --current 10u --vdd 2.5:3.6 --temp -40:125` | the sizer's first cut, into design/sizing.json | 2.6 to 2.9 s |
| 5 | `make` | every netlist and layout from design/sizing.json, then the whole sign-off | |
| 6 | `make test` | the tests, on four workers unless TEST_WORKERS says otherwise | 3 min 11 s with TEST_WORKERS=2 |

The first cut replaces the committed design/sizing.json, which comes from the corner search, so `git checkout design/sizing.json` brings that back before step 5. We timed steps 2 to 4 and step 6 with `time` on a machine of 8 cores (AMD EPYC) while it was shared with other jobs, at a load average of about 4. `make gmid` installs the package again before its sweep, which is most of its time.

## Commands

Both commands do all their own set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make` | installs the package, writes every netlist and layout from design/sizing.json, runs the kit's antenna rules on every laid-out cell, and runs `signoff run signoff/keel_iref.toml` once and whole |
| `make test` | installs the package with pytest and pytest-xdist and runs the tests on four workers |

CI runs .ci/run, which calls both in a virtual environment of its own and prints signoff/pending. The other targets run outside CI.

| Target | What it does |
|---|---|
| `make size` | the corner search, which rewrites design/sizing.json, the netlist, the mirror bench's bias table and the fault patches, then the startup bench at every locked corner (about 4 min on four workers) |
| `make first-cut` | the sizer's first cut alone, into design/sizing.json |
| `make fault-patches` | writes tests/faults/unit_ratio.patch and halved_ptat.patch from the current design/sizing.json |
| `make gmid` | the gm/ID tables in build/gmid (also part of `make`) |

`power-keel bjt` writes build/gds/keel_bjt.gds and netlist/keel_bjt.spice on its own, and `power-keel core` writes keel_res and keel_core. Every command checks its inputs and all its outputs before any work: each output folder must be writable, no path may be given for two outputs, and no folder may stand where a file is expected. A command writes every file under a temporary name in the same folder and renames them only once all are made, so a command that fails leaves all its outputs as they were. Bad input ends in one line naming the path or option and exit status 2. `power-keel resistors --sizing FILE --cell NAME` writes one resistor block of another sizing under a name of its own, into build/gds/NAME.gds and build/netlist/NAME.spice unless `--gds` and `--spice` name other files. NAME must begin with a letter and hold at most 32 letters, digits and underscores, so that it is a SPICE and a GDS name, and `--cell` must be given, because the names of the design's own cells (keel_res and the others) and their files are refused. `power-keel size` without `--first-cut` does not run the corner search, which takes minutes, and names the `make size` and `python -m power_keel.search` commands that run it. A ratio N of 1 is laid out as a pair of units inside the dummy ring, with a warning, so that a planted fault can still reach simulation. Any other N must make N + 1 an odd square (9, 25, ...). `power-keel netlist` writes the schematic of the whole macro, netlist/keel_iref.spice, and the replica of the pull device that the startup bench includes, netlist/pull_replica.spice (`--replica`). `power-keel iref` places the subcells' layouts from build/gds as cell references into build/gds/keel_iref.gds, at positions computed from their outlines and pins, draws the gate-line capacitor when design/sizing.json has one, and wires the macro on Metal2 to Metal4 (`--cells` names another folder of subcells). `power-keel merge IN OUT` merges the parallel MOS fingers of a netlist that Magic extracted (see keel_iref layout).

| Subcell of keel_iref | Contents |
|---|---|
| keel_core | keel_bjt and keel_res, as above |
| keel_mirror | the cascoded PMOS copies into A, B, the fixed output part and the trim units (1, 2, 4, 8 and 16 fingers), with the finger counts and sizes of `mirror` and `output` in design/sizing.json |
| keel_amp | PMOS-input folded cascode; B drives the input on the side of the load's diode, so G rises when V(B) exceeds V(A); its tail is a 16-finger copy of the mirror |
| keel_bias | copies of G into NMOS diodes for VBN and VCN, and a PMOS diode for VCP |
| keel_trim | per bit an inverter and two PMOS switches that steer the trim unit to OUT (TRIM high) or to VSS |
| keel_startup | a sense copy of G, a current comparator and the NMOS pull device on G (see Start-up) |

The gate line G also carries the decoupling capacitor to VDD.

## Layout check

An RC extraction shows neither a missing guard ring nor a moved unit, so `power-keel layout-check build/gds/keel_bjt.gds` reads the GDS for both, and `make` runs it before sign-off. It finds every npn13G2 from its emitter window inside TRANS and groups the units by the Metal1 nets of their collector and base contacts, named by the labels on the metal text layers. It then looks for a loop of p+ tap (Activ with pSD) that encloses every unit with no gap and whose contacts sit on VSS. It fails when the ring is missing, open or on another net, or when the centroids of QA and QB lie more than 0.5 um apart. A correctly drawn array meets to within the 5 nm grid, while one unit of Q2 moved by one pitch (7.6 um) already moves the centroid of Q2 by 0.95 um. Exit status 0 is a pass, 1 a failed check and 2 an input that can't be read.

```
layout check of keel_bjt: 25 npn13G2 units, 0 resistor segments
guard ring of the npn13G2: closed, encloses 25 of 25, on VSS
npn group      units        x um        y um
QA                 1      15.200      19.200   1 npn13G2
QB                 8      15.200      19.200   8 npn13G2
VSS               16      15.200      19.200   16 npn13G2
centroid offset QA to QB: 0.000 um (limit 0.5 um)
LAYOUT CHECK PASS
```

On keel_res and keel_core the check also finds every resistor segment, follows each series chain through its unlabelled inner nets, and fails when the centroids of the chains lie more than 0.5 um apart or when the resistors have no closed ring of their own.

On keel_mirror the check finds every MOS finger as the part of a GatPoly strip over Activ whose length along the current is the mirror's 4 um, so the 1 um cascode gates are left out. The side of a finger on VDD is its source, and the fingers are grouped by the net on the other side, the drain of the mirror device, named by the labels of the inner buses (sa, sb, sf and st0 to st4). We group by the drain rather than by the output beyond the cascode because the drain belongs to the matched device itself, and the output is printed only to show which copy a group feeds. The fixed part's drains are sf, which has no cascode in the array, so its output shows as a dash. Dummy fingers have VDD on both sides and form the VDD group. The fingers must sit inside a closed loop of n+ tap (Activ without pSD) in the n-well, tied to VDD. The output cascode XMCF has an n-well of its own on sf, so the check also finds every MOS gate outside the matched fingers with sf on one side and asks for a closed n+ ring around them on sf (`--wells` names other nets for such wells, and none is asked for when `--matched` is given). The centroids of sa, sb and sf, the copies into A, B and OUT, must lie within half the shift that one finger of the largest of them, moved by the least finger pitch, would cause. The drawn centroids coincide by construction, and the trim groups are printed with their offsets from sf but not judged.

| Figure of keel_mirror | Value |
|---|---|
| Least finger pitch (one row) | 0.66 um |
| Limit, 0.66 um over the 59 fingers of sf, halved | 5.6 nm |
| One finger of B moved by one row | 16.9 nm |
| One finger of B moved by one column (9.875 um) | 0.25 um |

The 0.5 um limit of the npn arrays would therefore pass a finger of B moved by a whole column.

```
layout check of keel_mirror: 0 npn13G2 units, 0 resistor segments, 231 MOS fingers of L = 4 um
n-well ring of the MOS fingers: closed, encloses 231 of 231, on VDD
n-well ring of the MOS on sf: closed, encloses 4 of 4, on sf
MOS group     output     fingers        x um        y um      to sf um
VDD           -               60      51.715       6.135        0.0000
sa            A               42      51.715       6.135        0.0000
sb            B               39      51.715       6.135        0.0000
sf            -               59      51.715       6.135        0.0000
st0           T0               1      51.715       6.135        0.0000
st1           T1               2      51.715       6.135        0.0000
st2           T2               4      51.715       6.135        0.0000
st3           T3               8      51.715       6.135        0.0000
st4           T4              16      51.715       6.135        0.0000
greatest centroid offset between sa, sb and sf: 0.0000 um (limit 0.0056 um, half the shift of one of 59 fingers moved by 0.660 um)
LAYOUT CHECK PASS
```

`--supply`, `--length` and `--matched` name another supply net, gate length or set of drain nets. `--within CELL` judges only the devices inside the one placement of CELL in the top cell, on the top cell's nets. `make` runs it on build/gds/keel_iref.gds for keel_core, keel_mirror and keel_amp (the last with `--length 2 --matched f1 f2 --supply tail`), so the HBT array, the resistors, the mirror with its sf well and the input pair are judged inside the macro with the limits of their cells. `make` also checks the input pair of keel_amp with `power-keel layout-check build/gds/keel_amp.gds --length 2 --matched f1 f2 --supply tail`. Its fingers are the only ones of L = 2 um, the dummies have tail on both sides, and the ring of the pair's well must be on tail.

```
layout check of keel_amp: 0 npn13G2 units, 0 resistor segments, 20 MOS fingers of L = 2 um
n-well ring of the MOS fingers: closed, encloses 20 of 20, on tail
MOS group     output     fingers        x um        y um      to f1 um
f1            tail             8      -0.000      22.315        0.0000
f2            tail             8      -0.000      22.315        0.0000
tail          -                4       0.000      22.315        0.0000
greatest centroid offset between f1 and f2: 0.0000 um (limit 0.1487 um, half the shift of one of 8 fingers moved by 2.380 um)
LAYOUT CHECK PASS
```

The pair whose centroids must meet is QA and QB, or A and QB in a cell without QA. In keel_core, Q1 sits on the port A, so `power-keel layout-check build/gds/keel_core.gds` checks A against QB without further options. `--pair NET NET` names another pair.

Planted faults in tests/faults/ show that it catches both kinds of error. missing_guard_ring draws keel_bjt without its ring, and broken_centroid swaps Q1 with the unit of Q2 above it, which keeps LVS clean. On keel_mirror, open_well_ring cuts a 1 um gap into the active of the n+ ring and leaves its Metal1 closed, and mirror_row_swap trades a finger of B with the finger of F above it, which puts sb and sf 28.1 nm apart (16.9 nm from B and 11.2 nm from F, at the row pitch of 0.66 um). `signoff run` plants each in a copy of the project and expects the check to fail with its message.

## Antenna rules

signoff does not run the kit's antenna rules, so `make` runs them before sign-off with `python3 -m power_keel.antenna`. It runs the kit's KLayout deck with `--antenna_only` once on every cell of signoff/keel_iref.toml that has a layout, two cells at a time, and reads the deck's report rather than its log. A marker fails the build, and so do a missing GDS, a report that is missing, garbled or stops short of the deck's last rule, and a run that takes more than 300 s. Each marker is printed with its rule, its cell, the gate's box in um and the cumulative ratio. `python3 -m power_keel.antenna build/gds/keel_core.gds` checks one GDS on the top cell of the file's name.

On commit 8799dc6 every cell passed, each in about 2 s of CPU time (keel_core 1.9 s, 19 s for the ten cells). The deck counts any source or drain diffusion on a net as a protection diode, so in the macro only TRIM0 to TRIM4 reach gates without one. Their 1.3 um2 of gate each allows about 260 um2 of metal from Metal1 to TopMetal2 under Ant.b. tests/test_antenna.py draws three hv NMOS gates on a 1 um Metal4 line and runs the deck once on them: a metal-to-gate ratio of 204 without a diode fails Ant.b, 196 passes, and 204 with a diode passes.

## Equations

The sizer works from the summation of the folded bandgap in current mode. Each core branch carries

    I = Vbe1 / R1 + n(T) (k T / q) ln(N) / R0

where Vbe1 is taken at the PTAT current that Q1 carries and n(T) is the effective ideality of one npn13G2 unit. power_keel.equations holds it in sympy with the first- and second-order temperature coefficients of R0 and R1 as symbols, solves its zero-TC condition for R0/R1, and gives the output I_unit (B + code LSB) and the number of trim bits. power_keel.physics derives k/q from scipy.constants and fits the unit's Vbe against temperature and current to an ngspice sweep of one diode-connected unit (0.1 to 10 uA, -40 to 125 C). The resistor coefficients come from ngspice runs of one segment of each kind. `power-keel physics` prints them all.

| Quantity | Value (hbt_typ, res_typ) |
|---|---|
| Vt at 27 C | 25.865 mV |
| Vbe fit residual | 54 uV rms, 213 uV at worst (the fit fails above 0.5 mV) |
| Ideality n at -40 C and 125 C | 1.016 and 1.043 |
| Delta-Vbe slope of 1 against 8 | 193.66 uV/K from the fit, 179.19 uV/K for k/q ln 8 |
| First-order TC of rppd, rsil and rhigh segments | +148, +3100 and -2300 ppm/K |
| Trim for -16.7 % to +19.1 % in steps of at most 2.6 % of a unit | 5 bits, B = 1.6 units, LSB 2.59 % of a unit, corrects -16.7 % to +25.1 % |

These figures come from `power-keel physics`. Its trim row is worked for the command's default spread (`--spread -16.7 19.1`), an earlier corner spread of -9.8 % to +12.2 % widened each way by the 3-sigma mismatch of the First cut section. The sizer works the trim from its own corner runs instead (see Corner search). Mid code must give 2 units, so the range is made symmetric about 2 units with the wider side, which sets 1.6 to 2.4 units.

The fit uses one unit only, so the core is a real test of it. tests/test_proofs.py runs the core bench on the schematic keel_core at tt and compares. The slope and the current must agree within 3 %. The drift's sign and peak are compared on two copies with R0 times 0.9 and 1.1, drawn with longer or shorter R0 segments, because on the flat design both are set by sub-percent model differences (design review finding R4). There the drift only has to stay within a flatness band of 1 %, half of the specification's 2 %.

| Proof | Predicted | ngspice |
|---|---|---|
| Delta-Vbe slope | 193.66 uV/K | 193.79 uV/K |
| Branch current at 27 C | 5.0219 uA | 5.017 uA |
| Drift of the design | 0.52 % | 0.50 % |
| R0 times 0.9: drift, peak at | +2.12 %, 125 C | +2.13 %, 125 C |
| R0 times 1.1: drift, peak at | -2.32 %, -40 C | -2.31 %, -40 C |

These numbers are printed by `python3 -m pytest -s tests/test_proofs.py` on the committed netlist/keel_core.spice. The core bench forces equal currents into A and B, so it leaves out the larger copy into A that keel_iref has.

## Sizer

design/sizing.json is the design decision, and every netlist and layout is built from it. `make size` writes it with the corner search, and `make first-cut` writes the first cut alone. The file names its generator and keeps the predicted figures beside the sizes.

### First cut

`power-keel size --first-cut --current 10u --vdd 2.5:3.6 --temp -40:125` took 2.6 to 2.9 s on this 8-core machine while it ran other jobs (see Getting started). It reads signoff/keel_iref.limits.toml and the gm/ID tables in build/gmid from the working folder, so it is run from the project's folder, or with `--limits FILE` and `--tables FOLDER`. It goes in this order:

1. N is the smallest count with N + 1 an odd square, so Q1 sits in the centre of the array.
2. One npn13G2 unit and one segment of each resistor kind are simulated at the resistor and HBT sections of the locked tt, ss and ff corners, and fitted as in the Equations section. The corner pairing is read from the locked limits file.
3. The zero-TC design is solved in fractional rppd segments, and whole rppd counts around it are tried with rsil or rhigh segments in series. Among the mixes within 1 % of the wanted branch current the flattest wins. The loop is solved with the copy into A larger than the copy into B, so the current already includes the imbalance.
4. The corner spread of the untrimmed current at 27 C, widened by 6.9 % for 3-sigma mismatch, sets the trim through the trim-bit formula. One LSB is one mirror finger, so a unit is 39 fingers. The fixed part is the largest that still corrects the whole demand, and the mid code is 16. A mix whose spread would need a sixth bit is passed over, because the macro has five trim inputs.
5. The fixed part and the mid code set the unit current, and steps 3 and 4 repeat until it settles.
6. The transistors come from the gm/ID tables at tt. The cascodes have L = 1 um, and the cascode gates are biased by diodes that leave 2 / (gm/ID) + 0.2 V across the device below each cascode. The extra 0.2 V covers the body effect of the cascodes, which the tables (source at bulk) do not hold.
7. The amplifier's pair, sinks and loads are grown, the largest share first, until the input offset (from the kit's Pelgrom coefficients) fits the margin that the imbalance gives at 0.5 uA over four sigma, with a quarter held back. Widths are sized in 10 nm steps, and a device of several fingers then takes the finger nearest W / ng on the kit's 5 nm grid, because the layout templates refuse any other. The input pair gets an even finger count with fingers of at most 5 um, so that its two sides can share one centroid in a row (design review finding L3). The offset is that of the rounded widths.
8. The gate line gets a cap_cmim to VDD, 2 pF in the first cut. The area capacitance is read from the kit's cornerCAP.lib. `make size` sizes it after the corner search (see Gate-line capacitor).
9. The start-up is sized from the gm/ID tables, and its release is then swept in ngspice at every corner and temperature (see Start-up). These 18 DC sweeps take about 1 s on four workers.

The sizer refuses a target that it cannot size for, with the option that is out of range, before it starts ngspice. Values that begin with a minus sign may follow their option (`--temp -40:125`) or be joined to it (`--temp=-40:125`).

| Option | Accepted values |
|---|---|
| `--current` | 3 to 30 uA. First cuts from 3 to 30 uA met their targets, while 2.8 uA missed the margin of V(A) over V(B) and 35 uA did not settle its trim. |
| `--vdd` | a rising range above 0 V whose low end leaves the mirror and its cascode headroom above V(A) at the lowest temperature (`mirror_headroom_v`, 1.136 V at 2.5 V for the 10 uA first cut) |
| `--temp` | a rising range inside -40 to 125 C, over which the npn13G2 unit is fitted, that holds 27 C |
| `--supply-budget` | the largest supply current of the design, such as 40u |

Every branch of keel_iref is a copy of the unit current, so the supply scales with the output. Without `--supply-budget` the budget is therefore the specification's 40 uA at 10 uA, scaled with `--current` (80 uA for 20 uA). When the first cut fails its own check against that budget, or against any other limit of `power-keel check`, it says so in a warning and writes the file all the same.

The ngspice runs of the tool go into folders named keel_spice_*, keel_vbe_* and keel_startup_* in the system's temporary folder, which are removed after the run. With POWER_KEEL_KEEP_RUNS=1 in the environment they are kept, and the message of a failed run names its folder.

### Corner search

`make size` runs optuna with a fixed seed (7) and a fixed count of trials (10), one after another, over four choices: the rank of the resistor mix, the extra fingers of the A copy (2 or 3), the gm/ID of the mirror (6, 8 or 10) and of the input pair (14, 18 or 22). Each trial keeps the first cut's capacitor on the gate line, which the decoupling sizing below replaces. Each trial is the first cut with those choices, simulated on the schematic at the seven locked corners and at ss_cold and ff_cold with the HBT section crossed (design review finding R8). At each corner one ngspice run trims at 27 C and 3.3 V by the same successive approximation as the trim bench, then measures the error at -40, 27 and 125 C and 2.5, 3.3 and 3.6 V, and the stab probe gives the phase margin. The objective is the worst trimmed error in %, plus a penalty for a phase margin under 45 degrees, a supply over 40 uA, a drift over 2 %, V(A) - V(B) under four sigma, or V(A) under 0.45 V (the false state). Start-up transients stay out of the search, and `make size` runs the startup bench once at every locked corner after it (design review finding R7).

The committed file comes from one run of the steps of `make size` with the output cascode and decoupling sizings, the trim inverters at their rated length and every finger on the kit's grid, in which trial 9 won with a worst trimmed error of 0.501 % over all nine corners (`search` in design/sizing.json). It chose rank 0, 42 fingers for A (7.7 % over B), gm/ID 6 for the mirror and 18 for the pair, the same choices as the four searches before it. The steps were run one by one, since `make size` itself installs into the machine's python3 and starts four workers. The run took 1801 s wall on two workers, and its ngspice runs took 3461 s of CPU time, most of it in the output cascode and decoupling sizings that follow the trials. No trial was caught in its false state. An earlier run of the same search without the `rshunt` option of the Start-up section lost four of its trials to an operating point at 125 C that did not converge.

| Figure (10 uA design) | Predicted | Where it was compared |
|---|---|---|
| Unit (branch B) current | 5.200 uA | |
| Output at mid code, tt, 27 C | 10.031 uA | 10.022 uA in ngspice, tests/test_iref.py |
| Drift of the branch current, -40 to 125 C | 0.47 % | |
| Corner spread at 27 C (ss, ff) | -9.69 %, +12.01 % | |
| Trim corrects | -16.67 % to +27.12 % | |
| Supply current at mid code, with the start-up | 30.7 uA | 31.10 uA from the supply bench at tt, 27 C and 3.3 V in the `signoff run` of .ci/run on commit 7ff13f2 (see keel_iref benches) |
| Least V(A) - V(B) at tt, from the branch current of step 7 to 90 % of the operating point | 8.31 mV at -40 C and the lowest current | 8.309 mV in ngspice, tests/test_sizer.py |
| Input offset of the amplifier, sigma | 1.136 mV | 1.383 mV over 40 Monte Carlo samples, tests/test_mismatch.py |
| A copy over B copy, sigma | 0.486 % | 0.504 % over 40 samples, tests/test_mismatch.py |
| Least V(A) - V(B) over its sigma, every corner and temperature | 6.02 (ff, -40 C) | at least 4 |
| Gate-line capacitor | 5.991 pF | chosen by make decoupling on the extracted macro (see Gate-line capacitor) |

The Monte Carlo offset in the table was 0.864 mV before the input pair went from seven to eight fingers a side. The kit's model takes another branch for an even finger count, and the pair's 40 samples changed with it. Over 400 samples of the same deck the two netlists gave 1.208 and 1.161 mV.

`power-keel check design/sizing.json` rejects a design that the tool cannot stand behind, with one line for each problem and exit status 1. It judges the target, the mirror's headroom and the predicted drift (`predicted.drift_pct` against the drift row's 2 % in signoff/keel_iref.limits.toml) as the sizer does, and refuses every field that a generator would refuse. A file that it cannot read or judge ends in one line on stderr and exit status 2, as in the other commands. The supply is judged against `--supply-budget` or, without it, against the specification's 40 uA scaled with the design's target current. The check is not part of the build, so a planted fault still reaches the simulation.

## gm/ID tables

`make gmid` (part of `make`) sweeps sg13_hv_nmos and sg13_hv_pmos at W = 10 um in batch ngspice at mos_tt, mos_ss and mos_ff, 27 C, for L of the kit's minimum (0.45 um NMOS, 0.40 um PMOS), 0.6, 1, 2, 4 and 8 um, VDS of 0.2, 0.5, 1.0, 1.65 and 2.5 V, and VGS from 0 to 3.3 V in 10 mV steps. gm and gds are the model's own operating-point values. The 36 runs took 1.7 to 1.9 s of wall time on two workers (5.6 s for the whole `make gmid`, with its install step, on the shared 8-core machine of Getting started) and write one table per device and corner to build/gmid. power_keel.gmid looks up VGS, ID/W and gm/gds against gm/ID, and gm/ID against VGS, between the swept L (in log L) and VDS. It refuses anything outside the tables. We do not use pygmid, because its lookup reads MATLAB .mat files and answers off the grid with NaN, where we want an error.

As a check against the plan, a diode-connected hv PMOS of W/L = 10/2 at 5 uA gave a |VGS| of 0.907 V at tt, 0.963 V at ss and 0.851 V at ff, inside the plan's 0.77 to 1.00 V. These come from one ngspice operating point per corner at 27 C (`.lib cornerMOShv.lib mos_tt` and so on, the diode fed 5 uA). `python3 -m pytest -s tests/test_gmid.py -k 5ua` prints the tt figure from a small sweep of its own and holds it to the same range.

## Tools the project needs

`signoff` is the project's sign-off. It runs the kit's DRC and LVS, extracts parasitics, runs our benches on the extracted netlist at every locked corner and compares the figures with the specification. Only its last line counts, and only `SIGNOFF PASS` there means signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, so the design is not signed off yet.

The rest comes with the machine: ngspice 45, KLayout, Magic and Netgen, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

From PyPI the package uses laygo2 0.6.9, numpy, scipy, sympy, optuna, PyYAML, matplotlib and the klayout module. The tests use pytest and pytest-xdist. laygo2 imports numpy, PyYAML and matplotlib without declaring them, so pyproject.toml lists them. laygo2's GDS export goes through gdspy and writes wrong units, so the GDS is written from laygo2's database with the klayout module instead, and gdspy is not used.

## Open items

signoff/pending lists every part of the plan that is not built or met yet, each with its reason. keel_iref is signed off on its merged extracted netlist (see keel_iref layout), so every row of the specification and every own row is judged there, and no row of the macro stands in the list. The `signoff run` of .ci/run on a clean clone of commit 171342a ended in SIGNOFF PASS, with drc, lvs and pex of every cell, 42 of 42 spec items and 16 of 16 faults, in 17 min 57 s on 8 cores. What is open is the four views (xschem symbol, LEF, Verilog-A model and datasheet), the crossings study, the 300-sample Monte Carlo, a CI run on a machine of two cores (design review finding T4) and the failing cases of our own tests. The stretch row psrr gates nothing, but it misses its 40 dB on the extracted macro (see Gate-line capacitor), and that stands as miss:psrr:stretch_on_the_macro. doc/design_review.rst, written by doc/review_table.py, gives each design review finding its failing case, fix and the tests or runs that show it. The plan's own measurements of LU.b and of the wide-metal spacing rules are not built, because signoff's drc runs the kit's deck with those rules (its front.log and back.log show "Executing rule LU.b" and "Executing rule M1.f"), and the project does not write checks that signoff makes.

## Results

The bjt bench (benches/bjt.sp) feeds 2 uA into QA and QB and sweeps -40 to 125 C. On the extracted keel_bjt it gives a delta-Vbe slope of 193.63 to 193.64 uV/K over the seven locked corners, and 193.64 uV/K on the schematic at tt (`signoff sim signoff/keel_iref.toml bjt --corner tt --schematic`). The own row bjt_dvbe_slope holds the slope within 3 % of that schematic value.

The core bench (benches/core.sp) forces the same current into A and B of keel_core, sweeps it from 3 to 9 uA, and reads the current at which V(A) equals V(B). That is where an ideal amplifier and mirror would hold the loop. It repeats this at nine temperatures from -40 to 125 C. The bench starts above 3 uA so that it never reads the false low crossing of design review finding R1. With the resistors of the corner search (see keel_res above), `signoff sim signoff/keel_iref.toml core --schematic` gave these figures. The extracted figure at tt is in the sign-off run's spec/table.md.

| Corner | Netlist | Current at 27 C (uA) | V(A) at 27 C (V) | Drift, peak to peak (%) |
|---|---|---|---|---|
| tt | schematic | 5.0169 | 0.6822 | 0.50 |
| ss_cold, ss_hot | schematic | 4.5318 | 0.6736 | 0.82 |
| ff_cold, ff_hot | schematic | 5.6185 | 0.6929 | 0.59 |
| sf, fs | schematic | 5.0169 | 0.6822 | 0.50 |

The slow and fast corners move the current by -9.7 % and +12.0 %, close to the corner spread that the sizer predicts (see Corner search). The bench sweeps its own temperatures, so the ss and ff corners give the same figures at either end of their range. The own rows core_branch_current (within 1 % of the schematic at tt, now 4.967 to 5.067 uA) and core_drift (at most 2 %) hold the extracted core. tests/test_core_bench.py checks the current at 27 C against V(A)/R1 + (V(A) - V(QB))/R0 with the segment values above.

## keel_iref benches

The supply and temp benches run the whole macro. Each feeds VDD from the corner's supply and holds OUT at 1.0 V with a source. The supply bench sets the mid code by tying TRIM4 to VDD and TRIM0 to TRIM3 to VSS. The temp bench drives the trim inputs from sources and first finds its code with the search of the trim bench (see Trim). Neither bench starts the loop with a .nodeset, because keel_startup removes the zero-current state (see Start-up).

| Bench | Analysis | Figures |
|---|---|---|
| supply (benches/supply.sp) | operating point at the row's supply and temperature | idd_ua (all current from VDD, the output included), iout_ua, va_v |
| temp (benches/temp.sp) | trim search at 27 C and 3.3 V, then a DC sweep of temperature from -40 to 125 C in 1 C steps at the corner's supply | drift_pct (peak to peak over the mean), code, iout_27_ua and va_v at 27 C, low_ua, high_ua, va_m40_v, va_125_v |

The `signoff run` of .ci/run on a clean clone of commit 7ff13f2, when keel_iref had no layout yet, gave these supply figures at 3.3 V on the schematic, all within the 40 uA of supply_current. The closing figures of the extracted macro are in the sign-off run's spec/table.md.

| Corner | Supply at -40, 27 and 125 C (uA) | Output at 27 C (uA) | V(A) at 27 C (V) |
|---|---|---|---|
| tt | 31.300, 31.103, 30.683 | 10.022 | 0.6891 |
| ss_cold, ss_hot | 28.351, 28.117, 27.657 | 9.053 | 0.6804 |
| ff_cold, ff_hot | 34.906, 34.780, 34.438 | 11.223 | 0.6999 |
| sf | 31.360, 31.151, 30.718 | 10.022 | 0.6891 |
| fs | 31.237, 31.054, 30.647 | 10.022 | 0.6891 |

With the trim search in the temp bench, the same run gave a drift of 0.465 % at tt at code 16 (9.977 to 10.024 uA), against the 2 % of the drift row, which holds at tt only. For comparison, `signoff sim signoff/keel_iref.toml temp --schematic --corner ss_cold,ff_hot,sf,fs -j 3` gave 0.644 % at ss_cold (code 24) and 0.817 % at ff_hot (code 8), both at 2.5 V, and 0.465 % at sf and fs (code 16). A run of the supply bench takes about 0.6 s of CPU time and one of the temp bench about 5 s, so the two add 22 ngspice runs and about 18 s of CPU time to a sign-off run. These times, and those of the trim, trim sweep, line and psrr benches below, are for the bench's tt deck, copied out of the sign-off run's folder under build/signoff and run alone with `ngspice -b run.sp` beside the kit's .spiceinit.

tests/test_iref.py runs keel_iref at tt, 3.3 V and 27 C on its own decks, which set the trim inputs from `power_keel.netlist.iref.trim_levels`. The step of code 16 over code 0 came out 16.0004 times that of code 1, and the step of code 24 8.0001 times that of code 3, so TRIM4 is the MSB. The supply current stayed at 31.1034 uA for codes 0, 1, 3, 16 and 24, and the test holds it within 0.5 %. The output-current proof compares the sizer's predicted output at mid code (see Corner search) with the supply bench on netlist/keel_iref.spice, 10.022 uA, which is 0.09 % apart against a tolerance of 3 %. These numbers are printed by `python3 -m pytest -s tests/test_iref.py`.

## Trim

The trim bench (benches/trim.sp) finds the code as a tester would, with the corner's devices and the sample's mismatch. At 27 C and 3.3 V it tries the bits from TRIM4 down, and a bit is kept if the output is still at or below 10 uA. The search then compares the found code with the next one up and keeps the one nearer to 10 uA. The search lives in benches/trimsearch.ctl, which the trim and temp benches and the deck of the corner search pull into their control blocks with `.include`, so all three trim the same way. That code is held while the row's supply and temperature are applied. The trim inputs are driven by sources whose DC value the control block changes with `alter`, at the level of the supply that is applied.

| Figure | Meaning |
|---|---|
| error_pct | 100 (I_out / 10 uA - 1) at the row's supply and temperature |
| untrimmed_error_pct | the same at mid code |
| code | the held code |
| va_v | V(A) at the row's point, which shows a loop caught in its false state |

Codes 0 and 31 are the stops. If even code 31 is below 10 uA the search ends at 31, and if code 0 is already above it ends at 0. The bench then still prints its figures, and the rows judge error_pct as at any other code. Every figure is computed in the control block, so no failed measure can void the run.

signoff sets the row's temperature with .temp, and it refused a deck that set option temp at corners away from 27 C. Each 27 C point of the search is therefore a one-point `dc temp 27 27 1`, after which ngspice runs the next analysis at the row's temperature again. One fresh operating point at 125 C and 2.5 V (tt, mismatch sample 6) once did not converge, so away from 27 C the bench starts each code at 27 C and carries it to the row's temperature by a DC sweep of temperature in ten steps. A run takes about 3.5 s of CPU time, at 27 C as at 125 C. The temp bench runs the same search before its sweep.

The `signoff run` of .ci/run on a clean clone of commit 7ff13f2 gave these figures on the schematic. The error after trim covers -40, 27 and 125 C at 2.5, 3.3 and 3.6 V, and every corner meets the 5 % of trimmed_spread.

| Corner | Code | Error after trim (%) | Error at mid code, 27 C and 3.3 V (%) |
|---|---|---|---|
| tt, fs | 16 | -0.229 to +0.217 | +0.217 |
| sf | 16 | -0.229 to +0.218 | +0.218 |
| ss_cold, ss_hot | 24 | -0.459 to +0.185 | -9.471 |
| ff_cold, ff_hot | 8 | -0.421 to +0.261 | +12.233 |

Over mismatch the same run gave codes 11 to 20 in the 40 samples at tt, and errors from -2.215 to +1.579 % over the 240 runs of trimmed_spread_mc (-40, 27 and 125 C at 2.5 and 3.6 V). The sigma of the error was 0.36 % at 27 C, 0.65 % at -40 C and 0.81 % at 125 C (80 runs each). The stretch row untrimmed_3sigma gave -7.50 to +8.97 % (mean and three sigma at tt, 27 C and 3.3 V). The mismatch figures moved from the run before the pair had an even finger count (-2.071 to +2.029 %), because the kit's mismatch model draws other samples for the pair.

The trim rows only see the code that the search picks, so a dead or swapped low bit could pass them. The trim sweep bench (benches/trimsweep.sp) therefore steps all 32 codes at 27 C and 3.3 V and prints min_step_lsb and max_step_lsb, the smallest and the largest step between consecutive codes over the mean step. The mean step is taken by its magnitude, so a trim that runs backwards shows negative steps. tests/test_trim.py holds every step of the committed schematic at tt between 0.5 and 1.5 LSB, and gave 0.99998 and 1.00006 LSB. The own rows trim_step_min and trim_step_max (at least 0.5 and at most 1.5 LSB, at tt) hold the same limits in every sign-off run. `signoff sim signoff/keel_iref.toml trimsweep --schematic --corner tt --samples 0` met them on the schematic with 0.99998 and 1.00006 LSB, and the sign-off run judges them on the extracted macro. A run of the trim sweep takes about 16 s of CPU time (its tt deck from build/signoff/keel_iref.sim.trimsweep).

The spec check of the earlier `signoff run signoff/keel_iref.toml --only spec -v -j 3` took 660 s on three cores, 11 min in all. It made 381 ngspice runs, of which 343 were the trim bench (63 at the corners, 240 for trimmed_spread_mc and 40 for untrimmed_3sigma) and one was the trim sweep. The fault unit_ratio (N = 1) adds 63 runs of the trim bench. The whole sign-off run of `make` on the design with the start-up caught it through trimmed_spread/schematic (57 of 63 values outside, down to -43.62 % at ss_cold, 125 C and 3.6 V), and halved_ptat through drift/schematic (14.88 %), before the macro was laid out (see Own rows and wiring faults for the extracted macro). Its faults check took 159 s. The earlier `signoff run signoff/keel_iref.toml --only faults -v -j 2`, which also ran the clean spec check first, took 32 min on two cores.

`python3 -m pytest -s tests/test_trim.py` prints the hand check and the cases below, all at the corner's own temperature and supply. At tt, 27 C and 3.3 V the output is 7.88380 uA at code 0 and 12.02607 uA at code 31, so one LSB is 0.13362 uA and a unit 5.2112 uA. The fixed part is 59.00 LSB, against the 59 fingers of `output.fixed_fingers` in design/sizing.json. For the found code 16 this predicts 10.02175 uA, and the trim bench gives 10.02175 uA.

| Case (copy of the schematic) | Corner | Code | Error (%) |
|---|---|---|---|
| every resistor segment twice as long | tt | 31 (stop) | -40.29 |
| every resistor segment half as long | tt | 0 (stop) | +57.23 |
| VSS-side switch of the MSB shorted | ss_cold | 31 | -10.90 |
| clean | ss_cold | 24 | -0.07 |
| VSS-side switch of bit 3 shorted | ss_cold | 31 (23 in effect, bit 3 being dead) | -1.27 |
| TRIM0 and TRIM1 exchanged, trim sweep | tt | | steps of -1.00 to +2.00 LSB |

With bit 3 dead the search keeps it, since the output stays under 10 uA, and then sets the three lower bits, so the error stays at one LSB. That is the review's point that a dead low bit is routed around, and why the planted trim fault shorts the MSB.

## Stability

The amplifier and the PMOS mirror form one loop through the gate line G, and we measure its phase margin by breaking G. `power_keel.stab` flattens a copy of the keel_iref netlist and moves every source or drain terminal on G onto a net of its own. In keel_iref these are the drains of the output cascodes MNC2 and MLC2. Everything else on G stays on the load side: the gates of the mirror copies, of the amplifier's tail and of the bias copies, and the decoupling capacitor. A series AC voltage probe and a shunt AC current probe join the two sides, and two AC analyses, one for each probe, give the loop gain by the method of "Striving for small-signal stability" (M. Tian et al., IEEE Circuits and Devices Magazine, 2001). The method stays accurate when neither side of the break is an ideal source or load. The break is found by net name alone, so it also works on an extracted netlist with renumbered devices, where the pieces of an RC-extracted line (G__1 and so on) count as G.

The stab bench (benches/stab.py) is a command bench. It reads the netlist and the model header that signoff gives it, holds OUT at 1.0 V and the mid code. It prints phase_margin_deg, loop_gain_db (the loop gain at 0.1 Hz), unity_gain_hz and va_v. It exits non-zero when ngspice fails, when the loop gain at 0.1 Hz is below 20 dB (a loop resting in its zero-current state) or when the loop gain never falls to unity below 10 GHz.

The `signoff run` of .ci/run on a clean clone of commit 7ff13f2 gave these figures on the schematic. Every corner meets the 45 degrees of the phase_margin row.

| Corner | Phase margin (deg) | Loop gain at 0.1 Hz (dB) | Unity-gain frequency (kHz) | V(A) (V) |
|---|---|---|---|---|
| tt | 87.37 | 84.54 | 472 | 0.6891 |
| ss_cold | 86.97 | 93.12 | 592 | 0.7646 |
| ss_hot | 87.91 | 88.62 | 251 | 0.5504 |
| ff_cold | 86.60 | 76.42 | 796 | 0.7795 |
| ff_hot | 87.69 | 88.18 | 345 | 0.5766 |
| sf | 87.33 | 84.05 | 480 | 0.6891 |
| fs | 87.41 | 85.01 | 465 | 0.6891 |

The bench runs ngspice once per locked corner, so it adds seven runs of about 3 s each to a sign-off run (`python3 benches/stab.py` on the sign-off run's tt folder took 2.9 s of CPU time).

We check the probe against transient runs in `tests/test_stab.py`. Each run steps a 10 nA current into G of the closed loop at tt, 3.3 V and 27 C and reads V(G), which rises by 647.70 uV. The second-order relation turns the overshoot of V(G) into a damping ratio and that into a phase margin. With the 6 pF gate-line capacitor of the design the step shows no overshoot at all, so the tests run on a copy of netlist/keel_iref.spice without XCG. These figures were printed by `python3 -m pytest -s tests/test_stab.py` on the netlist of commit af3398e.

| Test | Netlist | Probe (deg) | Overshoot | From the step (deg) | Limit | Result |
|---|---|---|---|---|---|---|
| `test_phase_margin_agrees_with_the_step_response` | without XCG | 82.30 | 1.802 % | 69.34 | 5 deg | fails, strict xfail |
| `test_phase_margin_agrees_with_the_step_response_of_a_slower_loop` | without XCG, 20 um cap_cmim from A and from B to VSS | 62.99 | 10.333 % | 58.22 | 5 deg | passes |
| `test_probe_predicts_the_overshoot_without_the_capacitor` | without XCG | | 1.802 % against 1.797 % predicted | | 25 % | passes |

Without the capacitor the comparison cannot pass. Through the second-order relation any overshoot at all gives less than 76.3 degrees, because a second-order loop with a larger margin is overdamped. Our loop gain is not second order. The probe's loop crosses unity at 2.13 MHz at tt without XCG. On the netlist before the start-up (netlist/keel_iref.spice of commit 8778327, through `benches/stab.py` at tt), where it crossed at 591 kHz, it fell at 20 dB per decade from a dominant pole near 35 Hz, and its phase reached -120 degrees near 8 MHz and -180 degrees near 23 MHz. These further poles leave a small overshoot even at a margin above 80 degrees. The test stays in as a strict xfail and as the row miss:stab:step_response_at_design in signoff/pending.

The slower-loop test makes the same comparison where the relation holds. It adds a 20 um by 20 um cap_cmim from A to VSS and another from B to VSS to the copy, which slows the second pole at the core nodes. The test requires the probe's margin between 45 and 65 degrees and the two figures within 5 degrees of each other. Note that the relation holds only near the top of that range on this loop. With the 3 pF gate-line capacitor of an earlier design, a run of the same decks with 51 um caps gave 53.5 degrees by the probe and 46.6 degrees from the step.

The third test needs no second-order relation. During the probe's current run Vprobe holds 0 V, and V(load) per ampere of Iprobe is then the impedance at G of the closed loop. The test writes it out next to loop.txt and turns it into the response to a 10 nA step by the sine transform of its real part. This predicts 645.17 uV and 1.797 % overshoot against 647.70 uV and 1.802 % in the transient. On the netlist before the start-up, with the measured loop gain scaled by 2 and by 1/2 in the same data, the predicted overshoot moved to 0.89 % and 0 %, and with its sign inverted the predicted step comes out negative. A probe deck whose loop were off by such a factor or sign would therefore fail the 25 % limit.

## Line and supply rejection

The line bench (benches/line.sp) finds the trim code at 27 C and 3.3 V with the search of the trim bench, holds it, and then solves the operating point at the row's temperature at twelve supplies from 2.5 to 3.6 V in 0.1 V steps. The set trim inputs follow the supply, as a tie to VDD would. The control lines in benches/line.ctl give line_pct_per_v, the maximum minus the minimum of the output over its value at 3.3 V, per 1.1 V. A sweep without a point at 3.3 V or with an output at or below zero gives -1, which the row refuses. The bench also prints the code and V(A) at 3.3 V.

The psrr bench (benches/psrr.py, a command bench around benches/psrr.sp) puts 1 V of AC on VDD at the corner's supply, at mid code with OUT held at 1.0 V (TRIM4 tied to VDD), and benches/psrr.ctl gives psrr_1mhz_db, minus 20 log of the output's AC current at 1 MHz over its DC current. signoff refuses a deck that does not feed the macro from the corner's supply, so the ss corners are judged at 2.5 V and ff_cold at 3.6 V. The bench prints V(A) beside it.

No netlist holds the junction of an n-well to the substrate, neither the MOS model nor the kit's Magic rules (design review finding U2). The bench therefore runs its deck on a copy of the netlist to which it adds the kit's NWell-to-substrate diode (ddnwpsub of the kit's diodes.lib, reverse biased from the substrate to the well's net) for every n-well that is not on VDD: the sf well of XMCF in keel_mirror and the input pair's well on tail in keel_amp. `python3 -m power_keel.wells build/gds/keel_mirror.gds build/gds/keel_amp.gds` reads each well's tie net, area and perimeter from the layouts, finding the net of its n+ ring as the layout check does. The bench fails when a layout is missing or when a PMOS has its bulk off VDD with no well found on that net, and prints each diode with its capacitance at the operating point. At tt the sf well (53.82 um2, 30.0 um) adds 13.36 fF at 2.94 V of reverse bias and the tail well (414.69 um2, 86.16 um) 48.73 fF at 1.35 V. tests/test_wells.py reads the pair's well of keel_amp as 28.56 um by 14.52 um (414.69 um2 and 86.16 um), the same as 36 by 18 ntap1 tiles of 0.78 um with 0.24 um of well around them by hand, and tests/test_psrr_bench.py holds the diode's capacitance in ngspice to cj times the area and cjsw times the perimeter at the bias, with the model's corner term, within 0.01 %.

The `signoff run` on commit aeb62a0 gave these figures on the schematic, with the well diodes.

| Corner | line_pct_per_v at -40, 27 and 125 C (%/V) | psrr_1mhz_db (dB) |
|---|---|---|
| tt | 0.00303, 0.00194, 0.00166 | 48.87 |
| ss_cold, ss_hot | 0.00290, 0.00178, 0.00222 | 44.19, 54.88 |
| ff_cold, ff_hot | 0.00313, 0.00213, 0.00123 | 48.13, 59.84 |
| sf | 0.00290, 0.00189, 0.00171 | 49.07 |
| fs | 0.00311, 0.00196, 0.00163 | 48.68 |

Every point meets the 1 %/V of line by a wide margin, because the output copy is cascoded. The line bench sweeps its own supplies, so the ss and ff corners give the same figures at either end of their range. The stretch row psrr now holds its 40 dB at every corner (design review finding R9), where the design of commit 7ff13f2, with XMCF in the mirror's well and 4 pF on the gate line, gave 39.62 dB at ss_hot. The output cascode's sizing gave, on the psrr deck without the well diodes, 45.96, 48.13, 42.40, 49.21, 43.72, 45.83 and 46.08 dB at tt, ss_cold, ss_hot, ff_cold, ff_hot, sf and fs. The well diode of sf raises the PSRR at most corners, because its current out of sf partly cancels what the gate-drain overlap of XMCF couples from VCP. The cancellation is sharp: on the design of commit 14d20c3 at ss_hot, a test well of 13.2 fF gave 48.1 dB, half of it 63.2 dB and twice it 39.5 dB, so the figures hang on the drawn well.

On the merged extracted macro the `signoff run` of .ci/run on a clean clone of commit 171342a gave these figures, with the well diodes and the 6 pF gate-line capacitor (see Gate-line capacitor).

| Corner | line_pct_per_v at -40, 27 and 125 C (%/V) | psrr_1mhz_db (dB) |
|---|---|---|
| tt | 0.00305, 0.00197, 0.00163 | 36.80 |
| ss_cold, ss_hot | 0.00293, 0.00181, 0.00220 | 38.18, 38.62 |
| ff_cold, ff_hot | 0.00316, 0.00215, 0.00129 | 35.99, 36.23 |
| sf | 0.00293, 0.00192, 0.00167 | 36.67 |
| fs | 0.00314, 0.00199, 0.00160 | 36.94 |

psrr_guard holds with 0.99 dB to spare at ff_cold at mid code with OUT at 1.0 V only. At code 31, and with OUT near VDD - 1.0 V, the PSRR at 1 MHz falls below 35 dB, so the datasheet cannot promise 35 dB over the code and output range. The stretch row's 40 dB is missed at every corner (miss:psrr:stretch_on_the_macro). The line figures lie within 0.2 % of the schematic's (0.003162 %/V at ff_cold and -40 C from `signoff sim signoff/keel_iref.toml line --schematic`), because the extracted capacitors do not bear on a DC sweep.

### Output cascode

The output cascode XMCF carries the whole output current from sf to OUT, and its drain junction and gate overlap are most of the capacitance that couples OUT to nets that follow VDD (design review finding R9). It therefore sits in an n-well of its own with its bulk on sf, and `make size` chooses its size after the corner search (`power_keel.cascode`). The candidates are L of 0.5, 0.6, 0.8 and 1.0 um and W of 1, 2, 4 and 8 um, each in the fewest fingers of at most 5 um. Each is written into a copy of the schematic together with the kit's NWell diode (ddnwpsub) of its well, whose size is estimated from our templates (the device, 0.27 um of clearance, whole 0.78 um ring tiles and 0.24 um of well beyond them). At every locked corner the psrr, line and compliance decks then give the PSRR, line_pct_per_v and compliance_pct, and the mirror's operating point gives ratio_fixed and the saturation margins of XMF and XMCF at OUT = VDD - 1.0 V. The rule takes the best least PSRR among the candidates that hold line_guard (0.05 %/V), compliance (0.2 %), mirror_ratio_fixed and 50 mV of saturation margin. The last two were added to the rule because W = 2 um at L = 0.5 um, the best PSRR, left XMF only 36 mV above saturation at ss_cold. The table stands in `output.cascode.sized_by` of design/sizing.json.

| W / L (um) | Least PSRR (dB), with the well diode | line (%/V) | compliance (%) | Saturation margin (mV) | Holds |
|---|---|---|---|---|---|
| 1 / 0.5 | 25.17 | 1.040 | 1.49 | -64 | no |
| 2 / 0.5 | 56.12 | 0.0396 | 0.048 | 36 | no |
| 4 / 0.5 | 46.78 | 0.0024 | 0.010 | 125 | yes |
| 8 / 0.5 | 46.38 | 0.0029 | 0.007 | 187 | yes |
| 2 / 0.6 | 40.88 | 0.147 | 0.143 | 0 | no |
| 4 / 0.6 (chosen) | 47.21 | 0.0031 | 0.010 | 95 | yes |
| 8 / 0.6 | 45.71 | 0.0033 | 0.005 | 171 | yes |
| 4 / 0.8 | 50.02 | 0.0141 | 0.018 | 47 | no |
| 8 / 0.8 | 45.92 | 0.0035 | 0.004 | 132 | yes |
| 4 / 1.0 | 46.03 | 0.0746 | 0.063 | 7 | no |
| 8 / 1.0 | 45.59 | 0.0032 | 0.004 | 101 | yes |

The five other candidates (W = 1 um at L = 0.6, 0.8 and 1.0 um, and W = 2 um at L = 0.8 and 1.0 um) fail every limit. The well diode matters more than its size suggests. Its current out of sf partly cancels the current that the gate-drain overlap of XMCF couples from VCP, so the PSRR rises with it, and it rises or falls steeply with the well's size (see Line and supply rejection). tests/test_cascode.py checks the rule with candidates in both orders and just past each limit, refuses an empty or garbled table, and holds the committed choice to the rule's choice from its own table.

### Gate-line capacitor

At 1 MHz the gate line G is held by little more than its own capacitance, so every fF from G to a net that does not follow VDD moves the gate-source voltage of the mirror with the supply. On the first merged extracted netlist of the macro the psrr deck gave 20.4 dB at ss_hot, where the schematic gave 42.4 dB. A first-order study of that netlist at ss_hot, with a scratch script that is not in the repository, took each extracted capacitor's current at 1 MHz times the output's response to a current into its nets, one AC run for each net. G to VSS alone (13.35 fF) gave 383 nA of the 650 nA of ripple, G to VBN, the amplifier's tail and the start-up's sense node most of the rest, and the trim unit T4, which carries half the trim into OUT at mid code, another 78 nA through 16.4 fF to VDD beside the next column's VDD line in keel_mirror. The macro's G line therefore no longer runs a row over the amplifier's VSS line but drops straight from the amplifier's G line to the bias cell's and on to the start-up's, and keel_mirror draws the trim units' tracks in falling order, so that the track beside the next column is T0's, which runs in one column only. That left 10.8 fF from G to VSS and 4.2 fF from T4 to VDD, but still only 24 dB.

The rest has to come from a capacitor from G to VDD, and the start-up's pull device has to drag it down at power-up, which the 0.3 um pull of the first cut did in 14 us with 6 pF. `make decoupling` therefore chooses the capacitor and the pull device's width together on the merged extracted netlist (`python3 -m power_keel.decoupling`). For every pair it removes the drawn capacitor from the netlist, adds the candidate's cap_cmim from G to VDD and scales the two devices of the pull stack, which it finds by their nets. At every locked corner it runs the psrr bench with its well diodes, the stab probe and the startup bench. The rule of `make size` then applies: a phase margin of at least 60 degrees, settling within the 20 us of the rows, the stretch row's 40 dB or else within 0.5 dB of the best, and the smallest capacitor, then the narrowest pull, whose slowest settling lies within 0.5 us of the fastest. A capacitor that the macro generator cannot place beside the subcells is refused. 8 pF was, because its top plate's tab would meet the A line at the amplifier's input pair. A pull of 2 um settled fastest, but the trim bench's operating point at 27 C then failed to converge on one Monte Carlo sample of the extracted macro (seed 39 at tt, -40 C and 2.5 V), which 0.3 and 1 um passed, so 2 um is no longer a candidate. The table stands in `decoupling.sized_by` of design/sizing.json. It was made on the extracted macro of the 6 pF design with a 2 um pull, whose drawn plate stays in the netlist's parasitics.

| Capacitor | Pull (um) | Side (um) | Least psrr_1mhz_db (dB) | Least phase margin (deg) | Slowest settling (us), at ss_hot |
|---|---|---|---|---|---|
| 0 pF | 0.3 | none | 22.013 at ss_hot | 74.53 at ss_cold | 5.14 |
| 0 pF | 1 | none | 21.921 at ss_hot | 74.53 at ss_cold | 3.80 |
| 4 pF | 0.3 | 51.6 | 33.245 at ff_hot | 83.60 at ff_cold | 10.99 |
| 4 pF | 1 | 51.6 | 33.140 at ff_hot | 83.60 at ff_cold | 6.53 |
| 6 pF | 0.3 | 63.2 | 36.634 at ff_cold | 84.80 at ff_cold | 14.01 |
| 6 pF (chosen) | 1 | 63.2 | 36.503 at ff_cold | 84.80 at ff_cold | 8.96 |

No candidate that can be placed meets 40 dB, so the rule takes 6 pF with a 1 um pull, 36.5 dB and 8.96 us. Magic's extraction gives the top plate's edge a fringe to the substrate that the PCell's 0.6 um of bottom plate does not stop. In scratch extractions of the macro, run with Magic's script from signoff's run folder on flattened copies of the GDS that are not in the repository, the 6 pF plate added 8.9 fF from G to VSS with the PCell's plate alone and 5.6 fF with 8 um of VDD Metal5 around it, so the macro draws that apron on three sides (2.5 um along the bottom, where the VSS strap runs) with a notch for the top plate's island. tests/test_decoupling.py checks the rule on tables just past the phase-margin floor, the settling limit and the 40 dB, in both orders, with pairs and with missing figures. It holds the committed pair to the rule's choice from its own table, checks that a candidate netlist has exactly one capacitor and the widened pull, and holds the module's psrr with the well diodes to the psrr bench on a flat copy of the schematic within 0.01 dB.

### Own rows and wiring faults

The line row's 1 %/V and the stretch row's 40 dB leave wiring errors unseen, because the design reaches 0.0031 %/V at most, and the stretch row gates nothing. Own rows of keel_iref therefore hold what the datasheet can promise, at every locked corner: psrr_guard (psrr_1mhz_db at least 35 dB at mid code with OUT at 1.0 V), line_guard (line_pct_per_v at most 0.05 %/V, at -40, 27 and 125 C), compliance (see Output compliance) and saturation_margin (see Device voltages). They are judged on the extracted macro. Four wiring errors of the netlist generator are planted faults that these rows must catch. Each patch rewires the layout generators as well, so that a fault copy passes LVS and carries the error into its extracted netlist (design review finding T2), and signoff's faults check rebuilds the copy's layouts and merged netlist with `make extracted`. The figures below are what that check printed in the sign-off run of .ci/run on a clean clone of commit 171342a.

| Fault (tests/faults) | Wiring error | Caught by, on the extracted macro |
|---|---|---|
| pair_bulk_on_vdd | input pair's bulk on VDD instead of tail | psrr_guard, 27.35 to 36.42 dB, 5 of the 7 corners outside |
| vcp_diode_open | VCP diode's drain on VDD, so VCP falls | psrr_guard, 13.51 to 15.91 dB, and saturation_margin, down to -1.286 V at ff_cold, 125 C and 3.6 V |
| output_cascode_on_g | output cascode XMCF gated by G | line_guard, 0.501 to 0.719 %/V |
| gate_cap_to_vss | gate-line capacitor from G to VSS | psrr_guard, -15.86 to -11.91 dB |

In pair_bulk_on_vdd, keel_amp ties the pair's well ring to the VDD ring above it instead of to the tail lines. In vcp_diode_open, keel_bias puts both columns of the VCP diode on the VDD ring, and its gate reaches the VCP bus from its bar. In output_cascode_on_g, keel_mirror's VCP strap ends at the array and the gate of XMCF is joined to the last G stack. In gate_cap_to_vss, the macro generator reaches the capacitor's bottom plate and apron down to the VSS strap along the edge instead of to the VDD strap. The same check caught halved_ptat by drift (14.92 % at tt), unit_ratio by trimmed_spread (down to -43.60 % at ss_cold, 125 C and 3.6 V, 57 of 63 points outside), shorted_trim_switch by trimmed_spread (down to -11.30 % at ss_cold, 125 C and 2.5 V, 18 of 63 points outside) and no_startup_pull by leaves_zero (30 us, the whole window, at every corner), each on its own extracted macro.

Each figure is checked at tt against a simulation of another kind in tests/test_line_psrr.py, and `python3 -m pytest -s tests/test_line_psrr.py` printed both numbers.

| Figure at tt, 27 C | Bench | Second simulation | Limit | Result |
|---|---|---|---|---|
| psrr_1mhz_db | 41.127 dB | 41.127 dB from a transient with 10 mV of 1 MHz ripple on VDD, read from the output's ripple in its last 3 us | 2 dB | passes |
| line_pct_per_v | 0.001469 %/V | 0.001467 %/V from a dc sweep of VDD in 10 mV steps | 10 % | passes |
| line_pct_per_v | 0.001469 %/V | 0.001254 %/V from operating points at 2.5 and 3.6 V | 10 % | fails, strict xfail |

The output at tt peaks near 3.2 V (10.02176 uA) and falls to 10.02160 uA at 3.6 V (the twelve points of the line bench's tt deck at 27 C on the design of commit 40e5598, printed with `print line_ua`), so its two ends span less than its maximum and minimum, and the comparison with two operating points cannot agree. It stays in as a strict xfail and as the row miss:line:two_operating_points in signoff/pending. The arithmetic of both .ctl files is tested on recorded results: a sweep with its maximum before its minimum and the other way round, spreads just inside and just past 1 %/V, a ripple just inside and just past 40 dB, and missing or broken results, which give -1.

The line bench runs 21 times in a sign-off run (7 corners at three temperatures, about 7 s each) and the psrr bench 7 times (about 1 s each), about 2.5 CPU minutes, and again in the faults group's clean run.

### Output compliance

The compliance bench (benches/compliance.sp and benches/compliance.ctl) solves the operating point of keel_iref at the corner's supply and temperature at codes 0, 16 and 31 with OUT at 0 V, 1.0 V and VDD - 1.0 V. It prints each of the nine output currents (iout_c16_out1v0_ua and the like, for the Verilog-A model's fit), the output at code 16 and 1.0 V as iout_ua, the supply current idd_ua and the least V(A), and compliance_pct, the largest change of the output from its value at 1.0 V over the three codes, as a magnitude in %. A missing or non-positive output gives -1, which the row refuses. The own row compliance holds it at most 0.2 % at every locked corner (design review finding U5). The `signoff run` on commit aeb62a0 gave, on the schematic:

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|---|
| compliance_pct (%) | 0.0076 | 0.0070 | 0.0043 | 0.0100 | 0.0041 | 0.0075 | 0.0078 |

tests/test_compliance.py checks the arithmetic with changes of 0.1999 % and 0.2001 %, the largest change in either order and broken outputs, and compares compliance_pct at tt with a dc sweep of OUT, which gave 0.008893 % against the bench's 0.008894 % on the design of commit 989dc47. The bench adds seven ngspice runs of about 2.5 s to a sign-off run.

## Start-up

keel_startup moves the loop out of its zero-current state and then lets go of it. A sense copy of G (MS, 8 mirror fingers) feeds an NMOS diode (MD) whose source sits on a resistor (RS) of rppd segments. A second NMOS (MN) shares the diode's gate and sinks the comparator node PULLG, which a stack of three long PMOS devices with their gates at VSS (ML) pulls up. The pull device (MP, two NMOS of 1 um by 8 um in series) drains G to VSS while PULLG is high. The first cut draws it 0.3 um wide, and `make decoupling` widened it to drag the gate-line capacitor down at power-up (see Gate-line capacitor). In the zero-current state the sense copy carries nothing, so the leak holds PULLG at VDD and MP pulls G down, which turns the mirror on. Once the core runs, MN takes PULLG to about 20 mV above VSS (19 to 22 mV in the operating points of the supply bench's decks at 3.3 V, with V(PULLG) printed) and MP carries only its leakage.

The resistor is what makes the release steady. MN's gate sits I R above the diode's own gate-source voltage, so in weak inversion MN carries about exp(I R / n Vt) times the diode current I. The release, where MN's current equals the leak's, therefore moves only with the logarithm of the leak, which itself changes by several times over supply, temperature and corner. The pull device's gate can see the full supply, which at 3.6 V is above the 3.3 V maximum that the SG13G2 Process Specification (sections 2.4 and 2.5) gives for the hv NMOS gate.

| Net of keel_iref | Meaning |
|---|---|
| G | gate line, drain of the pull device |
| PULLG | gate of the pull device, output of the comparator |

The sizer aims the release at the geometric middle of 0.2 to 0.75 of the unit's branch current, which is 1.04 to 3.9 uA for the 10 uA design. The diode is sized for gm/ID = 20 at the release at L = 2 um from the mos_tt table. The resistor is the whole number of segments nearest to 2 n Vt over the sensed current, with n Vt taken from the table's peak gm/ID. The sink is as wide as makes it carry the leak at the target. The leak is read from the PMOS table at a source-gate voltage of 3.3 V, with the stack read as one device of its whole length, at half the supply for the release and at the table's highest drain voltage (2.5 V) for the settled state, where PULLG sits near VSS. design/sizing.json keeps the sizes in `startup`, beside the predicted release at tt (`predicted_release_ua`), the current of the pull device from the table at a gate voltage of 0 V (`predicted_pull_off_na`), the leak (`leak_ua`, which the sizer's check adds to the supply current) and the release from a DC sweep at every corner and temperature (`release_ua`). The sizer refuses a design whose release leaves the window at any of them.

The sweep (`power_keel.startup.sweep`) runs keel_startup alone. It forces G with a source, reads the branch current from a copy of B (drain at VDD - 0.55 V) and interpolates the current at which PULLG falls through VDD/2. `python3 -m pytest -s tests/test_startup.py` printed these figures for the committed design, the leak and the pull device from an operating point of keel_iref.

| Figure | From the gm/ID tables | From ngspice |
|---|---|---|
| Release at tt, 27 C and 3.3 V | 2.013 uA | 1.946 uA (3.5 % apart, the test allows 20 %) |
| Lowest release, every point | | 1.172 uA at ss_cold and 125 C |
| Highest release, every point | | 2.476 uA at ff_cold and -40 C |
| Leak, settled, tt | 1.002 uA | 1.272 uA (the test allows 30 %) |
| Pull device, settled, tt | 2.17e-6 nA | 4.12e-6 nA (the test allows 30 %, and fails: miss:startup:pull_off_prediction) |

The points are every locked corner at its own temperature and at -40, 27 and 125 C, less those that repeat. The lowest release still lies above the branch current from which the larger copy into A pushes the loop upward (step 7 of the First cut, design review finding R1), and the highest leaves the pull released at the lowest operating branch current of any corner.

### The startup bench

benches/startup.sp first solves the operating point at the corner's supply and temperature, with a nodeset of A at 0.68 V. Its output current is the centre of the 1 % band (see Settling), and the bench prints it as target_ua, with V(A) as va_v. It then runs three transients at the mid code, with TRIM4 tied to VDD.

| Run | Supply | Window | Figure |
|---|---|---|---|
| zero-current state | ramped to the corner's VDD in 1 us while a switch holds G at VDD, released at 3 us | 3 to 33 us | zero_settle_us |
| fast ramp | 0 V to VDD in 1 us | 1 to 31 us | settle_us |
| slow ramp | 0 V to VDD in 1 ms | 1000 to 1030 us | settle_us |

settle_us is printed once for each ramp, and signoff judges both values. pull_na is the channel current of the top device of a replica of the pull device, whose gate and drain sources are set to the probed V(PULLG) and V(G) of the settled operating point. The replica is written from design/sizing.json by `power-keel netlist`, with the same stack writer as MP, into netlist/pull_replica.spice, which the bench includes through $ROOT. A missing file fails the run. Devices are renumbered on an extracted netlist, so the bench reads no device of the macro. `tests/test_startup.py::test_replica_reads_the_device_current` compares the replica with the pull device itself on the schematic at tt. Settled, both gave 6.24e-7 nA, and held at zero 6612.49 nA against 6612.49 nA, within the test's 10 %. A replica of half the width misses the 10 % in the held state (`test_replica_of_another_size_is_told_apart`). With the pull device's length halved in the sizing, the bench's operating point at tt gave 1.583e-6 nA against 6.24e-7 nA (`test_halved_pull_length_moves_pull_na`).

The bench holds G through a switch rather than with an .ic, because an operating point with G forced to VDD did not converge at ss_cold. During a ramp OUT sits at VDD - 1.0 V, down to 0 V, and at 1.0 V above 2.0 V, so that it stays inside its compliance range; the clamp is rounded by about 10 mV at both corners. The transients use Gear integration, a reltol of 1e-5, a gmin of 1e-13 and an abstol of 1e-14, with a longest step of 10 ns in the first two runs and 100 ns in the slow ramp. With the default reltol four of the 40 mismatch samples at -40 C stopped in the slow ramp on a time step too small in the npn13G2 units, and a longest step of 500 ns or 1 us did the same at most corners. Once the gate line had no capacitor, the loop turned on faster as VDD passed 1.0 V in the slow ramp, and with a reltol of 1e-4 two to six of the 47 runs of a spec check stopped there, with any of the longest steps (50 or 100 ns), gmins and abstols that we tried, until the reltol went to 1e-5. It costs about a quarter more CPU time.

The `signoff run` on commit aeb62a0 gave these figures on the schematic, with no gate-line capacitor. Every corner meets the 20 us of settling and leaves_zero and the 10 nA of startup_off. The slow ramp settles inside the ramp at every corner, so its settle_us is 0.

| Corner | settle_us, fast ramp (us) | zero_settle_us (us) | pull_na (nA) |
|---|---|---|---|
| tt | 2.764 | 2.266 | 6.2e-7 |
| ss_cold | 2.623 | 2.577 | 5.4e-11 |
| ss_hot | 4.411 | 4.437 | 1.4e-4 |
| ff_cold | 2.132 | 1.773 | 1.7e-9 |
| ff_hot | 3.910 | 3.735 | 7.1e-4 |
| sf | 2.843 | 2.335 | 3.8e-7 |
| fs | 2.684 | 2.194 | 1.1e-6 |

Over the 40 fixed-seed samples at tt and -40 C of settling_mc and leaves_zero_mc, the same run gave settle_us from 0 to 2.406 us and zero_settle_us from 1.734 to 2.184 us. The 47 runs of one spec check (7 corners and 40 samples, which the two Monte Carlo rows share) took 18.5 CPU minutes in `signoff sim signoff/keel_iref.toml startup --schematic -j 8` on commit aeb62a0, about 24 s each. With the 4 pF capacitor of the design before, the fast ramp took up to 11.569 us at ss_hot.

The fault no_startup_pull (tests/faults/no_startup_pull.patch) leaves the pull device out of the start-up generator. `signoff run` rebuilds the layouts and the merged netlist in a copy (make extracted) and the row leaves_zero catches it on the extracted macro with 30 us, the whole window, at every corner.

No bench sets a .nodeset or an initial condition to start the loop any more, apart from the startup bench's nodeset for the band's centre. signoff runs every simulation with `rshunt=1e12` (the [spice] table of signoff/keel_iref.toml), 1e12 ohm from each node to ground. Without it a fresh operating point at 125 C failed to converge in four trials of the corner search, with gmin and source stepping both failing on the npn13G2 units. The corner search, the stab bench and our own decks add the same option, and the few pA it draws are far below the leakage of the devices at 125 C.

## Settling

The startup bench computes its settling figures with the control lines in benches/settle.ctl, which it pulls into its .control block with `.include` after each transient (ngspice 45 runs them as control lines, and signoff reads the file in beside the bench). The lines take the output in uA, the band's centre target_ua and a window, and give the time from the start of the window until the output enters the 1 % band for good, found from the last sample outside the band and interpolated to its edge. The figure is 0 when the output never leaves the band in the window, so the slow ramp cannot give a negative time, and it is the whole window when the last sample is outside, so a failed start-up still prints a figure. The centre is the correct operating current of the same sample, code, supply and temperature, solved separately with A started near Vbe, so an output resting in the false low state fails. The window starts at the end of each ramp for settle_us and at the release of the zero-current state for zero_settle_us. tests/test_settle.py feeds recorded outputs (tests/cases/settle_*.pwl, written by tests/cases/settle_waveforms.py) as a PWL current into a resistor, with the centre at 10 uA, and `python3 -m pytest -s tests/test_settle.py` printed these figures, each equal to its hand value.

| Case | Window (us) | Output | Figure (us) |
|---|---|---|---|
| inside_ramp | 1000 to 1040 | enters the band at 758.4 us, inside the 1 ms ramp | settle_us 0 |
| after_3us | 1 to 41 | enters at 4.0 us | settle_us 3.0 |
| limit_inside | 1 to 41 | enters at 20.5 us | settle_us 19.5 |
| limit_past | 1 to 41 | enters at 21.5 us | settle_us 20.5 |
| overshoot | 1 to 41 | enters at 1.95 us, overshoots from 2.2 us and returns at 4.6 us | settle_us 3.6 |
| zero_settles | 5 to 45 | enters at 7.9 us | zero_settle_us 2.9 |
| never | 5 to 45 | cycles from 3 to 12 uA through the band | zero_settle_us 40.0 |
| false_low | 5 to 45 | rests at 4 uA | zero_settle_us 40.0 |

limit_past fails the 20 us of settling and limit_inside meets it. Centred on its own last value, false_low would give 1.98 us and pass leaves_zero. A recording cut off inside its third point and one with a letter O for a zero are refused by the test, with the file and line, before a deck is written, because ngspice 45 read both in a PWL list without a warning.

## Device voltages

signoff does not judge voltages across devices, so the devices command bench (benches/devices.py, with `power_keel.voltages`) does. At each corner it solves the operating point of the netlist that signoff gives it at VDD = 3.6 V, at codes 0 and 31, and reads the voltage of every node. It then walks every device of the flattened netlist and prints the worst of each figure below with the device and code that set it. A device kind that the walk does not know, a node without a voltage, a netlist without npn13G2 or hv MOS, or a failed operating point ends the bench with a non-zero status. The rated lengths are those of the SG13G2 Process Specification (sections 2.4 and 2.5): the hv gate is rated for 3.3 V, the NMOS from L = 0.6 um and the PMOS from L = 0.5 um. At 3.6 V the trim inverters, the trim switches, the start-up's leak stack and its pull device have 3.6 V across the gate, above the 3.3 V maximum of that specification. The project relies on the kit's IO library, which runs the same devices at 3.6 V in its fast corner, and no row holds it.

| Figure | Meaning | Own row |
|---|---|---|
| npn_vce_max_v | largest collector-emitter voltage of any npn13G2 | npn_vce, at most 1.0 V |
| npn_veb_reverse_max_v | largest emitter-above-base voltage of any npn13G2, 0 for a forward-biased junction | npn_veb_reverse, at most 0.5 V |
| short_gate_max_v | largest gate-source or gate-drain voltage of any hv NMOS under 0.6 um or hv PMOS under 0.5 um, 0 when there is none | short_gate, at most 3.3 V |

The bench also prints saturation_margin_v, the least Vds - Vdsat (Vsd - Vsdsat for a PMOS) over the devices that must be saturated, with the device and code that set it. `power_keel.plan.saturated_devices` lists them from design/sizing.json: every copy and cascode of keel_mirror, the amplifier's tail, pair, sinks, NMOS cascodes, loads and load cascodes, and the bias copies of G with the VBN copy that sinks VCP's current. Vdsat is the PSP model's own vdss at the operating point. A series stack counts as one device from its top drain to its bottom source, against the vdss of its bottom member, because a stack with one gate behaves as one device of the summed length (two 3.83/8 um NMOS in series gave 0.192 V at the bottom member, one 3.83/16 um device 0.195 V). The own row saturation_margin holds it at least 50 mV at 2.5 and 3.6 V, -40 and 125 C, every locked corner and codes 0 and 31. The `signoff run` on commit aeb62a0 gave 96.7 mV at the least, at XMF, the fixed output copy, at ss_cold and ss_hot at -40 C and 2.5 V, and 158.8 mV at the most. The row adds 14 bench runs (28 operating points, about 18 s of CPU time) to a sign-off run. tests/test_voltages.py compares the margin of Xmirror.XMA at tt, 3.3 V and 27 C with a hand calculation from the same operating point: Vsd is 0.3459 V, vdss 0.2208 V and Vsg - |Vth| 0.2543 V, so the bench's 0.1251 V and the hand value of 0.0916 V lie within the test's 50 mV, which a factor of 2 in Vdsat or a swapped sign would leave.

The trim inverters' NMOS were 0.5 um long, and with their bit low their gate saw the whole 3.6 V from the drain (design review finding V1). The sizer now draws them at 0.6 um (`inverter.n_l_um` in design/sizing.json), and `sizer.full_supply_gates` refuses a design whose inverters, trim switches, start-up pull device or its sink are shorter than their rated length. The start-up's pull device has L = 8 um.

`signoff sim signoff/keel_iref.toml devices --schematic --samples 0 -j 4` gave 0.7795 V for npn_vce_max_v at most (Q1, XQQ1_1 of keel_bjt, at ff_cold and -40 C), 0 V for npn_veb_reverse_max_v and 0 V for short_gate_max_v at every locked corner at -40 and 125 C. The 14 points make 28 ngspice runs, about 33 s of CPU time. The sign-off run judges the rows on the extracted macro, whose devices benches/devices.py finds by their nets (see Extracted netlist of keel_iref).

tests/test_voltages.py runs the walk on small netlists with voltages just inside and just past each row, with two devices in both orders, and with a missing node, an unknown device kind, an empty or garbled operating point and a netlist without npn13G2 or MOS, each of which must fail. On the operating points recorded at tt and 3.6 V (tests/cases/voltages_tt_3v6.json, written by tests/cases/record_voltages.py) for the netlist with 0.5 um inverters, short_gate_max_v is 3.6 V at XMIN0. `python3 -m pytest -s tests/test_voltages.py` printed npn_vce_max_v of 0.689102 V at tt, 3.6 V, 27 C and code 16, equal to V(A) printed by ngspice in the same operating point, against the test's 1 mV.

The startup bench also prints ramp_vce_max_v, the largest V(A) and V(QB) over its three transients (benches/ramp.ctl). These are the collector-emitter voltages of Q1 and Q2, whose emitters sit on VSS. V(B) is not one, because R0 lies between B and QB and its drop grows with a start-up overshoot (design review finding T5). The own row ramp_vce holds it under 1.0 V. `make size`'s run of `signoff sim signoff/keel_iref.toml startup --schematic --samples 0 -j 4` gave 0.5505 V (ss_hot) to 0.8423 V (ff_cold).

## keel_iref layout

keel_iref is in the sign-off configuration, with its layout and ports in signoff/keel_iref.toml and parasitics "c", so every row of the specification and every own row is judged on its extracted netlist. `power-keel iref` assembles keel_iref from the signed-off subcells, each placed as a cell reference that keeps its own rings. keel_core sits at the bottom left with keel_mirror on top of it, so that A and B run short and side by side from the core to the mirror and on to keel_amp, which sits right of the core at the height where A and B leave it. keel_trim is placed mirrored beside the ends of the mirror's trim tracks at the top edge, where OUT leaves the macro, and keel_bias and keel_startup sit below the amplifier, under the gate-line capacitor. When the bias cell and the start-up need more room than the core's height leaves under the amplifier, the amplifier and the A and B rows move up instead. The unit_ratio design, whose core is 19.5 um shorter, needs that, and tests/test_iref_layout.py builds it. Every position is computed from the cells' outlines and pin positions, and the routes search for free rows and columns that keep 0.3 um from every subcell shape, so a new `make size` gives a new floorplan without a hand edit. A route that finds no room stops the build with the clash named.

VSS is a 3 um Metal4 strap along the bottom edge, and VDD a 2 um Metal4 spine to the top edge beside a 3 um strap. A and B run side by side on Metal3, and OUT on a Metal4 line of its own to the top edge, 11 um from G, crossing nothing. G runs on Metal3 from the mirror's strap into the amplifier's G line, and from there straight down on Metal4 to the bias cell's G line, from which a second riser reaches the start-up's. VCP runs on Metal3 above the amplifier to a riser from the bias cell, and leaves the mirror on Metal4 first where the mirror's buses block the way down. The pins VDD, OUT and TRIM0 to TRIM4 are on Metal4 at the top edge and VSS on the bottom strap. A, B, QB, G, PULLG and sf are labelled again in the top cell, because a layout fault keeps only the top cell's labels (design review finding L5).

The 6 pF gate-line capacitor (XCG, 63.2 um square) lies over the bias cell, the start-up and the lower edge of the amplifier, with its bottom plate on VDD and a VDD apron of Metal5 around it (see Gate-line capacitor). The cap_cmim template (power_keel/layout/cap.py) draws Metal5, MIM, Vmim and TopMetal1 as the kit's cmim does, and tests/test_pcell_geometry.py finds no difference on any layer at 51.6 um by 51.6 um and at 7.37 um by 12.05 um. tests/test_iref_layout.py shows that the plate stays off keel_mirror, keel_trim and keel_core. The sign-off run's extraction puts 5.06 fF on OUT, 0.79 fF of it in keel_mirror, 2.17 fF in keel_trim and 2.10 fF in the routing, within the 7 fF that the plan gives the layout (design review finding T3), and 0.84 fF from sf to A and 0.56 fF to B of the 147.8 fF on sf, most of which goes to G and VDD (finding U1).

The picture doc/keel_iref_floorplan.png is drawn from the GDS by `python3 doc/floorplan.py`.

![keel_iref floorplan](doc/keel_iref_floorplan.png)

### Extracted netlist of keel_iref

Magic's netlist holds every MOS finger as a device of its own, which makes the macro's benches several times slower than the schematic (design review finding U4). keel_iref is therefore signed off on our own netlist, through the `extracted` key of its [[cell]], which `make merged` writes from Magic's with `python3 -m power_keel.merge IN OUT`. Parallel fingers with the same model, gate length and nets become one device with w, ng, as, ad, ps and pd summed. A finger turned round counts as parallel, with its areas and perimeters exchanged. The kit's other MOS parameters must be equal for fingers to merge. A MOS with all four terminals on one net is a dummy and is dropped. Capacitors, resistors and npn13G2 units, including the dummy units that the schematic also has, are kept line for line. signoff then holds the result to the schematic (lvs) and to at least half of Magic's capacitance (pex). A netlist that cannot be read whole ends in one line and exit status 2. Note that `signoff extract` refuses a cell whose `extracted` file is not there yet, even though the extraction does not read it, so the path has to come from a [vars] entry that `-D` empties for the extraction. On the macro of commit 7d9bb86 the merge took Magic's 540 MOS fingers to the schematic's 66 devices and dropped 124 dummies.

The netlist is flat, so the benches that look into the macro by instance read it through the schematic. The devices bench finds every device of the plan's saturated stacks as the one extracted device of its model and length with its gate and bulk on the schematic's nets and its drain and source on the other two, in either order, the extraction's names written x1_n for x1.n. The psrr bench puts the NWell diode of each well on the flat net of its cell's instance (xmirror_sf and xamp_tail). tests/test_flat_netlist.py and tests/test_psrr_bench.py run both on a flat copy of the schematic, with its devices renumbered and shuffled and every second one turned round, and get the schematic's saturation margins within 1 uV and its psrr_1mhz_db within 0.01 dB. A device that the flat netlist holds twice, not at all or at another length is refused. Turning every second device round moved psrr_1mhz_db by 0.17 dB, because the kit's hv MOS is not quite symmetric in AC, so that comparison keeps the devices' sense.

On a copy of netlist/keel_iref.spice whose six subcells were replaced by their extracted netlists, one run at tt, 27 C and 3.3 V gave these figures (commit a0844cb). tests/test_merge.py repeats the trim run on both netlists and holds them within 0.05 %.

| Netlist | MOS devices | trim error_pct | trim CPU | settle_us, fast / slow | zero_settle_us | startup CPU |
|---|---|---|---|---|---|---|
| Schematic | 66 | 0.28659 % | 2.2 s | 5.4468 / 0 us | 5.672 us | 15.3 s |
| Merged | 66 | 0.28659 % | 3.0 s | 5.1042 / 0 us | 5.271 us | 21.1 s |
| Magic's | 543 | 0.30358 % | 13.2 s | 5.0932 / 0 us | 5.258 us | 143.7 s |

## keel_mirror

keel_mirror holds the copies of G into A, B, the fixed output part and the five trim units, each with its cascode, and the output cascode XMCF in a well of its own. `power-keel mirror` writes its layout (build/gds/keel_mirror.gds) and its schematic (netlist/keel_mirror.spice, the keel_mirror subcircuit of keel_iref) from design/sizing.json.

| Port | Net |
|---|---|
| VDD | sources, n-well and its n+ ring, Metal2 |
| G | mirror gates, Metal4 strap |
| VCP | cascode gates, Metal4 strap |
| A, B, T0 to T4 | drains of the cascodes, Metal3 buses |
| OUT | drain of XMCF, Metal2 at the right edge |

Every finger is one strip of active, `mirror.finger_w_um` wide (0.39 um), with the mirror gate (`mirror.l_um`, 4 um) and its cascode gate (`mirror.cascode_l_um`, 1 um) in series. Its left contact is VDD, its middle contact the inner net of its group (sa, sb and so on) and its right contact the group's output. The fingers of a column share one G strip and one VCP strip of poly and a VDD line on Metal1. The inner nets leave each finger on Metal1 to Metal2 tracks over the G strip, and the outputs to Metal2 tracks right of the strip. The tracks end on Metal3 buses, the inner nets above the array and the outputs below. The fixed part's strips keep exactly the active and contacts of the others, but the VCP poly does not cross them, so the whole right part of such a strip is sf and Metal1 joins its two right contacts. The cascode gates that an F finger cuts off reach VCP through poly runners in the gaps between strips and a poly spine right of the strips, which takes the row pitch from 0.64 to 0.66 um. sf follows VDD, so each column's sf track runs between a VDD track over the VDD line and a G track, and the sf bus above the array runs between a VDD bus and a G bus (design review finding U1). A VDD track also separates the strips' ends from the output tracks of A, B and the trim units. The trim units' tracks run in falling order, T4 first, so that the last track of a column, beside the next column's VDD line, is T0's, which runs in one column only. In the first order the other way round, T4, which carries half the trim into OUT at mid code, had 16.4 fF to VDD there, and the macro's psrr at ss_hot gave it 78 nA of the ripple (see Gate-line capacitor). It now has 4.2 fF. The plan asked for the cascodes as a second array above the mirror. We put each cascode in the same strip as its mirror finger instead, so the inner nets need no routing between two arrays and each cascode stays next to its own copy.

The fingers follow `power_keel.plan.mirror_plan` on 19 rows and 9 columns. These are the 171 fingers exactly, and an array that is low in rows keeps every P+ within 10 um of the ring, which LU.a asks within 20 um without rows of ties inside the array. T0 takes the centre slot. B and F, the other odd groups, each get one triplet of slots whose offsets sum to zero, and every other slot is paired with its point image, so each group's centroid falls exactly on the centre. `plan.picture` prints the plan, top row first, one character per slot (A, B, F, and the trim units by their bit):

```
AFFAAFAAF
FFB4AAFBB
432BFF34B
ABA3A4FAF
ABFFAAFFB
BBFAFFBFF
44F324BAF
FABFB14BF
BBBFAFFAA
FFAB0BAFF
AAFBABBBB
FB41FFBAF
FAB423F44
FFBFFAFBB
BFFAAFFBA
FAF4A3ABA
B43FFB234
BBFAA4BFF
FAAFAAFFA
```

A dummy finger closes both ends of every column, and a dummy column both sides of the array. A dummy has poly of its own, and its gates, contacts and poly sit on VDD, so LVS drops it. One n-well holds the array, inside a closed n+ ring to VDD.

The output cascode XMCF sits right of the array, drawn from `output.cascode` (four fingers of 1.0 um, L = 0.5 um) with the hv PMOS template of power_keel/layout/mos.py. Its n-well is 1.8 um from the array's well and has a ring of n+ ties on sf, its bulk, so neither its drain junction nor its gate overlap ties OUT to a net that follows VDD. VCP reaches it on the Metal4 strap, and OUT leaves on Metal2 below it to the cell's right edge.

The generator draws every size that design/sizing.json gives on the kit's 5 nm grid: the finger width, both gate lengths, the finger counts of every group and XMCF. It refuses, in one line naming the key, a length off the grid, a finger under 0.3 um or a gate under 0.4 um, more than eight groups, and a finger so wide that the middle of the array would lie more than 20 um from the well ring (LU.a). tests/test_mirror_sizings.py builds keel_mirror from two other sizings in tests/cases (sizing_mirror_wide.json, 0.6 um fingers with gates of 6 and 1.5 um, and sizing_mirror_few.json, 21, 20 and 29 fingers with gates of 2 and 0.5 um) and runs the kit's DRC and LVS decks once over both.

The `signoff run` on commit aeb62a0 passed keel_mirror in drc, lvs and pex. The cell is 115.96 um by 26.73 um (3099.5 um2, signoff's keel_mirror.area_um2), against 108.21 um by 25.90 um before XMCF left the array. Its extracted netlist (build/signoff/keel_iref/netlists/keel_mirror.spice of that run) holds no capacitance from OUT to VDD or G, 0.089 fF from OUT to VCP and 0.624 fF from OUT to sf, where the cell of commit e12ef46 held 4.73, 0.71 and 1.62 fF to VDD, G and VCP. sf, which follows VDD, has 0.840 fF to A, 0.559 fF to B, 0.561 fF to T0 to T4 together (most of it to T3 and T4) and 1.209 fF to the substrate, 3.17 fF to nets that do not follow VDD (design review finding U1). Most of it lies between F strips and the A or B strips beside them in the array, which the shared strip shape keeps. Together with OUT's 0.71 fF that is 3.88 fF of the layout's 7 fF, above the 3 fF that the mirror's share was meant to be, so design review finding T3 stays open with these figures. The well of XMCF is 53.82 um2 with a perimeter of 30.0 um (`python3 -m power_keel.wells build/gds/keel_mirror.gds`).

## Mirror bench

The mirror bench (benches/mirror.py) runs keel_mirror on its own, so that the copy ratios of its layout can be judged apart from the loop. It is a command bench, because a plain deck learns its corner only through the model header, .temp and {vdd}, and tt, sf and fs share 3.3 V and 27 C (as do ss_hot and ff_hot). Each port is held by a source.

| Port | Bench |
|---|---|
| VDD | the corner's supply |
| G, VCP | V(G) and V(VCP) of keel_iref at the same corner, from benches/mirror_bias.csv |
| A, B | 0.68 V |
| OUT, T0 to T4 | 1.0 V |

The bench reads the current through each source and divides it by that of B, and by the nominal finger ratio of the two copies. The finger counts come from design/sizing.json (`mirror.a_fingers`, `mirror.b_fingers`, `output.fixed_fingers` and `output.trim_fingers`).

| Figure | Meaning |
|---|---|
| ratio_ab | (I(A) / I(B)) / (a_fingers / b_fingers) |
| ratio_fixed | (I(OUT) / I(B)) / (fixed_fingers / b_fingers) |
| ratio_t0 to ratio_t4 | the same for each trim unit (1, 2, 4, 8 and 16 fingers) |
| i_b_ua | I(B) in uA |

`power-keel mirror-bias` writes benches/mirror_bias.csv, which the amp, bias, startupcell and trimcell benches below read as well. It solves keel_iref from netlist/keel_iref.spice at mid code (TRIM4 at VDD) with OUT at 1.0 V, at every corner of signoff/keel_iref.limits.toml with its libraries, supply and temperature, and runs the sizer's release sweep on the netlist's keel_startup there. Each row keeps the figures below, and the generator takes about 14 s of CPU time for the seven corners.

| Column | Meaning |
|---|---|
| g_v, vcp_v, a_v, b_v, vbn_v, vcn_v | V(G), V(VCP), V(A), V(B), V(VBN) and V(VCN) |
| offset_mv | V(B) - V(A), which is V(INP) - V(INN) of keel_amp in keel_iref |
| cg_pf | gate capacitance of the copies of keel_mirror, the kit model's cgg summed over them |
| gain_db | gain_db of the amp bench on the schematic's keel_amp at the row's voltages |
| finger_ua | current of B's copy over its 39 fingers, in uA |
| trim_vsat_v | the largest sum over the five trim units of the saturation voltages (the PSP model's vdss) of the copy and its cascode |
| release_ua | release of keel_startup from the sizer's sweep (see Start-up), in uA |

The bench looks up the row of SIGNOFF_CORNER and fails when there is none, when the row's supply or temperature differ from the run's by more than 1e-6 V or 1e-6 C, and when a value cannot be read. It also fails unless 0 V < VCP < G < VDD, 0 V < VBN < VCN < VDD and 0 V < A < VDD, and unless cg_pf, finger_ua, trim_vsat_v and release_ua are positive, which catches most swapped columns. It fails as well when the netlist's keel_mirror does not list the ports VDD G VCP A B OUT T0 T1 T2 T3 T4 in this order. A mismatch sample keeps the row of its corner and takes its draw from the header that signoff gives it. `make size` rewrites the table after the netlist. Any other change of design/sizing.json or of the netlist needs `power-keel mirror-bias` run again, and tests/test_mirror_bench.py fails while the committed table is more than 1 mV, 0.001 mV of offset, 0.001 pF, 0.01 dB, 10 pA of finger current or 1 nA of release away from what the generator writes.

| Corner | V(G) (V) | V(VCP) (V) | V(A) (V) | ratio_fixed | ratio_t0 | i_b_ua |
|---|---|---|---|---|---|---|
| tt | 2.3731 | 2.0589 | 0.6891 | 0.99999 | 0.99996 | 5.2114 |
| ss_cold | 1.5046 | 1.2464 | 0.7646 | 0.99999 | 0.99996 | 4.6957 |
| ss_hot | 1.5934 | 1.2172 | 0.5504 | 0.99999 | 0.99997 | 4.6774 |
| ff_cold | 2.6909 | 2.4160 | 0.7795 | 0.99997 | 0.99994 | 5.7965 |
| ff_hot | 1.6632 | 1.2645 | 0.5766 | 0.99999 | 0.99997 | 5.8358 |
| sf | 2.4013 | 2.0907 | 0.6891 | 0.99999 | 0.99996 | 5.2114 |
| fs | 2.3444 | 2.0263 | 0.6891 | 0.99999 | 0.99996 | 5.2114 |

These are the figures on the schematic, from a trial configuration that adds keel_mirror as a [[cell]] of netlist/keel_iref.spice. ratio_ab is 1.00000 at every corner, and ratio_t1 to ratio_t4 lie between ratio_t0 and ratio_fixed. The V(A) of the table equals the va_v that the stab bench prints at each corner, to its five digits. Over 40 mismatch samples at tt the sigma of ratio_ab is 0.554 %, 1.14 times the 0.486 % that the sizer predicts from the kit's Pelgrom coefficients. On the extracted keel_mirror, `signoff sim signoff/keel_iref.toml mirror --samples 0 -j 4` gave the same figures to five digits at every corner (ratio_ab 1.00000, ratio_fixed 0.99997 to 0.99999, ratio_t0 0.99994 to 0.99997), and `signoff sim signoff/keel_iref.toml mirror --corner tt --samples 40 -j 4` a sigma of ratio_ab of 0.394 %, against the row's 0.632 %. The extracted cell holds each finger as a device of its own, where the schematic merges each group into one device of ng fingers, and the two draw their mismatch differently. The own rows mirror_ratio_ab, mirror_ratio_fixed and mirror_ratio_t0 to mirror_ratio_t4 (within 0.5 % and 2 % of 1 at every locked corner) and mirror_ratio_ab_mc (sigma at most 1.3 times the predicted 0.486 %) hold the extracted cell. The 40 samples took 64 s of CPU time on the extracted netlist, about 1.6 s a run.

With the output cascode in its own well, sf no longer sits at the voltage of sa and sb, so ratio_fixed moved. The `signoff run` on commit aeb62a0 (the sign-off run of the README's figures below) gave, on the extracted keel_mirror, ratio_ab 1.00000 at every corner, ratio_fixed 0.99995 (ss_cold, ff_cold) to 1.00045 (ss_hot), ratio_t0 0.99994 to 0.99997, ratio_t4 0.99997 to 0.99999, and a sigma of ratio_ab of 0.512 % over 40 samples at tt, against the row's 0.632 %. The extracted netlist changed with the layout, so these 40 samples are other draws than the 0.394 % above.

tests/test_mirror_bench.py runs the bench at tt on keel_mirror taken from netlist/keel_iref.spice. There i_b_ua is 5.2114 uA, and the supply bench's 10.022 uA over 75 fingers on OUT (59 fixed and the 16 of TRIM4) gives 5.2113 uA for the 39 of B, against the test's 1 %. The table's finger_ua times 39 gives 5.21137 uA against the bench's 5.21136 uA, which the test holds within 0.1 %. A keel_mirror of ideal current sources gives each figure to its hand value, with A above B and below it. A B one finger short gives a ratio_ab of 1.0263 and A and B swapped 0.8622. A copy 0.85 % wider or narrower moves its ratio 0.6 % and fails, a trim unit 3.5 % off moves 2.5 % and fails, and 0.55 % and 2.1 % stay inside.

## keel_bias

keel_bias sets the bias voltages of the amplifier from copies of the gate line G. XMBN and XMBC copy G into the NMOS diode stacks XMNB (VBN) and XMNCN (VCN), and XMNCP, a copy of the sink's stack on VBN, pulls its current out of the PMOS diode XMPCP (VCP). `power-keel bias` writes its layout (build/gds/keel_bias.gds) and its schematic (netlist/keel_bias.spice, the keel_bias subcircuit of keel_iref) from design/sizing.json, with the sizes of `bias`, `amplifier.sink` and `mirror`.

| Port | Net |
|---|---|
| VDD | sources of the PMOS, the n-well and its n+ ring, Metal2 |
| VSS | sources of the NMOS and the p+ guard ring, Metal2 |
| G | gates of XMBN and XMBC, Metal2 strap |
| VBN | drain of XMBN, the XMNB diode and the gates of XMNCP, Metal3 bus |
| VCN | drain of XMBC and the XMNCN diode, Metal3 bus |
| VCP | the XMPCP diode and the drain of XMNCP, Metal3 bus |

| Devices | Kind | W (um) | L (um) | Fingers | In series |
|---|---|---|---|---|---|
| XMBN, XMBC | sg13_hv_pmos | 1.56 | 4 | 4 | 1 |
| XMNB, XMNCP | sg13_hv_nmos | 3.83 | 8 | 1 | 2 |
| XMNCN | sg13_hv_nmos | 0.58 | 8 | 1 | 2 |
| XMPCP | sg13_hv_pmos | 0.38 | 4 | 1 | 1 |

The devices are drawn with the sg13_hv_pmos and sg13_hv_nmos templates of power_keel.layout.mos. The PMOS sit in one row inside a ring of ntap1 tiles to VDD, and the NMOS in one row inside a guard ring of ptap1 tiles to VSS, 2 um below the n-well. Where the last contact column of one device and the first of the next are on the same net, the two share a strip of active and that column. So XMBN and XMBC share a VDD column, the devices of each stack share their middle diffusion, and the stacks XMNB and XMNCP meet at a shared VSS column, all four devices on one strip. XMNCN and XMPCP have strips of their own, because their widths differ, and so would the copies with an odd finger count, whose last columns are drains. Every source column on VDD or VSS runs down to its ring on Metal1. The gate bars of neighbours on one net are joined on Metal1, and each diode's drain column rises into its bar. Every drain column of VBN, VCN and VCP has a Metal2 track to a Metal3 bus between the two rings, and the ports sit at the right-hand ends of the buses. G is a Metal2 strap over the copies' gate bars with a via on every finger. The cell has no dummies, since its copies need not match those of keel_mirror.

`signoff run signoff/keel_iref.toml --only drc,lvs,pex` passed keel_bias in all three checks (9 devices and 6 ports match). The cell is 53.88 um by 13.43 um (723.61 um2, signoff's keel_bias.area_um2), with 57.99 fF of wiring capacitance. Its extracted netlist (build/signoff/keel_iref/netlists/keel_bias.spice) holds these capacitances of the bias nets:

| Net | To VDD (fF) | To G (fF) | To VSS (fF) |
|---|---|---|---|
| VBN | 1.08 | 0.54 | 22.05 |
| VCN | 0.37 | 0.29 | 5.67 |
| VCP | 1.35 | 0.03 | 1.45 |

Between the buses it holds 5.42 fF from VBN to VCN and 4.10 fF from VCN to VCP. `power-keel layout-check` looks for the matched copies of keel_mirror, which keel_bias does not have, so `make` does not run it on keel_bias.

## keel_amp

keel_amp is the PMOS-input folded cascode that drives the gate line G. `power-keel amp` writes its layout (build/gds/keel_amp.gds) and its schematic (netlist/keel_amp.spice, the keel_amp subcircuit of keel_iref) from design/sizing.json. Every device is drawn from the sg13_hv_pmos and sg13_hv_nmos templates of power_keel/layout/mos.py, at the sizes that `amplifier()` in power_keel/netlist/iref.py reads.

| Port | Net | Layer |
|---|---|---|
| VDD | sources of XMT, XML1 and XML2, and the n+ ring of their well | Metal2 |
| VSS | sources of XMN1_2 and XMN2_2, and the p+ ring | Metal2 |
| G | gates of XMT, drains of XMLC2 and XMNC2 | Metal3 |
| INP, INN | gates of XMP1 and XMP2 | Metal3 |
| VBN | gates of the four sinks | Metal2 |
| VCN | gates of XMNC1 and XMNC2 | Metal2 |
| VCP | gates of XMLC1 and XMLC2 | Metal2 |

The cell stacks three regions about one vertical axis, and each pair of matched devices sits either side of it. At the bottom a p+ ring to VSS holds the sinks (L = 8 um) in two rows. XMN1_2 and XMN2_2 share their VSS column on the axis, and XMN1_1 and XMN2_1 sit above them. The cascodes XMNC1 and XMNC2 sit above the sinks, close to the axis. In the middle the input pair has an n-well of its own, whose n+ ring is tied to tail, so the pair's bulk is tail as in the schematic. At the top one n-well in an n+ ring to VDD holds the load cascodes XMLC1 and XMLC2, the loads XML1 and XML2 (one row of 16 gates sharing a VDD column on the axis) and the tail copy XMT. The two n-wells are 2.0 um apart, where NW.b1 asks 1.8 um.

The pair follows `power_keel.plan.pair_plan(8, 2)`. A is XMP1 (gate INP, drain f1), B is XMP2 (gate INN, drain f2), and D is a dummy. Top row first:

```
DBBAAAABBD
DAABBBBAAD
```

The fingers of one half come in pairs around a shared drain column, with a tail column between pairs, so every row holds an even count of each half. The pairs are dealt ABBA along a row and swapped on the next row, which puts the centroids of both halves on the middle of the array. A dummy finger closes each end of each row. Its gate, both its columns and the well are all on tail, so LVS drops it. The halves also trade their Metal2 drain and gate lines from one row to the next. In the extracted cell INP and INN then couple 2.06 fF each to the other half's drain, against 2.08 and 2.06 fF to their own.

Every contact column has a via to a Metal2 line along its row, over the active on the wide fingers and below it on the 0.39 um and 0.395 um ones. f1, f2, d1, G and tail pass between the regions on Metal3 trunks near the axis, and two more trunks join the gate lines of the pair's rows.

The figures below come from a copy of design/sizing.json with the pair in 8 fingers (w = 33.4u) and the loads at w = 3.16u (8 fingers of 0.395 um), which puts every finger on the 5 nm grid. With the 7 fingers of the committed file the pair's fingers are 4771.43 nm wide, and `power-keel amp` refuses them. `signoff run signoff/keel_iref.toml --only drc,lvs,pex` passed keel_amp in all three checks. The cell is 74.58 um by 43.49 um (3243.5 um2, signoff's keel_amp.area_um2). LVS sums the fingers of each device before it compares widths, so the same layout also matched the committed schematic (7 pair fingers, loads at 3.15u) within its 1 %. The extracted netlist (build/signoff/keel_iref/netlists/keel_amp.spice) holds 219.5 fF of wiring capacitance. G has 17.58 fF to VDD, mostly between the gate bar of XMT and its VDD columns, and 8.75 fF to other nets, the largest to tail (2.47 fF), d1 (2.00 fF), l2 (1.54 fF) and VSS (1.12 fF).

## Amplifier bench

The amp bench (benches/amp.py) runs keel_amp on its own at the bias that keel_iref gives it, so that the offset and gain of its layout can be judged apart from the loop. It reads the row of its corner from benches/mirror_bias.csv and fails as the mirror bench does when the row is missing or does not fit the run, or when keel_amp does not list the ports VDD VSS G INP INN VBN VCN VCP in this order.

| Port | Bench |
|---|---|
| VDD | the corner's supply |
| VBN, VCN, VCP | V(VBN), V(VCN) and V(VCP) of keel_iref at the same corner |
| INN | V(A) of keel_iref, the input common mode |
| INP | INN plus the input difference |
| G | held at V(G) of keel_iref through a 1e18 H inductor, and loaded by cg_pf to VDD |

In keel_iref, INP is on B and INN on A, and INP, on the side of the load's diode, raises G. The bench sweeps the input difference with G held, first in 1 mV steps over 200 mV each way and then in 1 uV steps around the first zero of the current from G into the hold. The difference at that zero is the offset, because G, left free, would rest there at its operating voltage. An AC analysis from 1 mHz at that point gives the gain, and the inductor, 6e15 ohm at 1 mHz, takes no part in it.

| Figure | Meaning |
|---|---|
| offset_mv | V(INP) - V(INN) at which no current flows from G into the hold |
| offset_err_mv | offset_mv less offset_mv of the table, the V(B) - V(A) of keel_iref |
| gain_db | gain from INP - INN to G at 1 mHz |
| gain_err_db | gain_db less gain_db of the table, the same bench on the schematic's keel_amp |
| unity_gain_hz | frequency at which that gain falls through 1 |

The load on G is the gate capacitance of the 171 fingers of keel_mirror, the sum of the kit model's cgg over its eight copies at the operating point of each corner (cg_pf, 0.873 to 0.955 pF). The decoupling capacitor and the other copies of G in keel_bias and keel_startup are left out. An AC current into G of keel_mirror alone at tt gave 0.942 pF, 3 % above the 0.912 pF of cgg, since the drains under the cascodes follow G a little. A bench in which G falls as INP rises (the inputs swapped) exits with status 1 and no figure, as does one in which no input difference within 200 mV each way brings the current into the hold to zero.

The gain of keel_amp alone is not that of its cascodes. The tail MT is a copy of the mirror with its gate on G, so a change of G changes the tail current, and both branches take half of that change. Only the imbalance between the branches reaches G. At tt the current through each cascode is about 3700 times the current driven into G, so the 557 Mohm at G is set by an imbalance of about 1 in 3700. With MT's gate held apart the gain would be 86.59 dB instead of 80.64 dB. gain_db therefore follows any systematic imbalance of the branches closely. 50 Gohm from G to VSS (about 47 pA) takes 1.14 dB off the gain, and a sink of INP's branch 0.1 % wider takes 14 dB off while it moves the offset by only 0.12 mV. Under mismatch the imbalance changes its sign in some samples, in which the cell alone would latch. This is why the bench never releases G. Over 40 samples at tt the gain spreads from 35.5 to 100.3 dB, while the offset stays well defined.

`signoff sim signoff/keel_iref.toml amp --schematic --samples 0 -j 3` gave these figures on the schematic with the pair of 8 fingers a side, and the same command without `--schematic` those on the extracted keel_amp.

| Corner | offset_mv (uV) | V(B) - V(A) in keel_iref (uV) | gain_db | unity_gain_hz (MHz) | cg_pf | extracted offset_mv (uV) | extracted gain_db | extracted unity_gain_hz (MHz) |
|---|---|---|---|---|---|---|---|---|
| tt | -0.21 | 1.27 | 80.66 | 2.793 | 0.912 | -0.08 | 80.47 | 2.685 |
| ss_cold | -0.11 | 0.73 | 87.76 | 3.176 | 0.890 | -0.04 | 87.39 | 3.049 |
| ss_hot | -0.17 | 1.26 | 86.81 | 2.036 | 0.873 | -0.05 | 86.32 | 1.949 |
| ff_cold | -0.31 | 0.93 | 71.06 | 3.594 | 0.955 | -0.20 | 71.01 | 3.457 |
| ff_hot | -0.15 | 1.10 | 86.50 | 2.333 | 0.938 | -0.05 | 86.11 | 2.235 |
| sf | -0.21 | 1.26 | 80.06 | 2.774 | 0.926 | -0.09 | 79.88 | 2.667 |
| fs | -0.20 | 1.27 | 81.23 | 2.810 | 0.898 | -0.08 | 81.03 | 2.700 |

On the schematic the bench and the loop agree on the offset within 1.5 uV at every corner, and gain_err_db is under 0.001 dB. On the extracted keel_amp offset_err_mv stays within 1.4 uV and gain_err_db lies between -0.49 dB (ss_hot) and -0.05 dB (ff_cold), against the 1 dB of the row amp_gain. Over 40 mismatch samples at tt (`--corner tt --samples 40`) the sigma of offset_mv on the extracted keel_amp was 1.388 mV, 1.22 times the 1.1358 mV that design/sizing.json predicts, under the 1.476 mV of amp_offset_mc; those 40 runs took 2 min of CPU time. With the pair at 7 fingers a side, before the sizer gave it an even count, the same 40 samples on the schematic gave 1.15 mV; the kit's mismatch model draws differently for the other finger count (see Corner search). A run of the bench takes about 0.5 to 0.9 s of CPU time, of which ngspice takes 0.4 s, and the 40 samples took 25 s of CPU time on four workers. The own rows of keel_amp, to be added once its layout is registered, hold offset_err_mv within 0.5 mV and gain_err_db within 1 dB at every locked corner, and the sigma of offset_mv over 40 samples at tt under 1.3 times the predicted sigma.

tests/test_amp_bench.py runs the bench at tt on keel_amp taken from netlist/keel_iref.spice.

| Check | Bench | Second value |
|---|---|---|
| offset against V(B) - V(A) of keel_iref | -0.19 uV | 1.28 uV (the test allows 10 uV) |
| gain against gm of the pair times the resistance at G | 80.64 dB | 19.370 uS times 556.9 Mohm, 80.66 dB (3 dB) |
| unity-gain frequency against gm over 2 pi times the capacitance at G | 2.792 MHz | 1.094 pF, 2.818 MHz (20 %) |
| cg_pf against the AC current into keel_mirror | 0.912 pF | 0.942 pF (5 %) |
| a transconductor of 20 uS into 50 Mohm, its zero 0.3 V below G | 0.3001 mV, 59.9996 dB, 3.496 MHz | 0.3 mV, 60 dB, 3.491 MHz |
| 40 uS into 10 Mohm, its zero 0.2 V above G | -0.4999 mV, 52.0411 dB, 6.991 MHz | -0.5 mV, 52.0412 dB, 6.982 MHz |
| 0.3 mV in series with the gate on INP, then on INN | -0.30000 mV, +0.30000 mV | -0.3 mV, +0.3 mV |

The resistance and capacitance at G come from an AC current into G at the bench's offset, at 1 mHz and 100 kHz. The poles of the folding nodes take about 1 % off a single pole's crossing. A sink one finger short in either branch moves the offset by 28.1 mV and the gain by -63.8 dB, and 0.55 mV in series with a gate of the pair fails the offset row, 0.45 mV does not. 16 Gohm from G to VDD gives +1.14 dB and 50 Gohm to VSS -1.14 dB, both past the gain row, while 20 Gohm and 60 Gohm stay inside (+0.90 and -0.96 dB). Swapped inputs and a shorted cascode on G end the bench without a figure, and so do a garbled or missing table, a missing row and a missing variable of signoff.

## Bias bench

The bias bench (benches/bias.py) runs keel_bias on its own with G on a source at V(G) of keel_iref from the row of its corner in benches/mirror_bias.csv, and VDD at the corner's supply. VBN, VCN and VCP are left open, as in keel_iref, where they drive gates only. The bench fails as the mirror bench does on a missing or unfitting row and when keel_bias does not list the ports VDD VSS G VBN VCN VCP in this order.

| Figure | Meaning |
|---|---|
| vbn_v, vcn_v, vcp_v | the output's voltage |
| vbn_err_mv, vcn_err_mv, vcp_err_mv | the output less its voltage in keel_iref (the table), in mV |

`signoff sim signoff/keel_iref.toml bias --samples 0 -j 4` gave differences of at most 0.01 mV at every locked corner on the extracted keel_bias, as on the schematic. A run takes about 0.2 s of CPU time. The own rows bias_vbn, bias_vcn and bias_vcp hold each difference within 10 mV at every locked corner.

| Corner | vbn_v | vcn_v | vcp_v |
|---|---|---|---|
| tt | 0.7929 | 1.1772 | 2.0589 |
| ss_cold | 0.8696 | 1.2078 | 1.2464 |
| ss_hot | 0.7623 | 1.2114 | 1.2172 |
| ff_cold | 0.7904 | 1.1398 | 2.4160 |
| ff_hot | 0.6936 | 1.1627 | 1.2645 |
| sf | 0.8178 | 1.2069 | 2.0907 |
| fs | 0.7667 | 1.1461 | 2.0263 |

tests/test_bias_bench.py runs the bench at tt on keel_bias from netlist/keel_iref.spice and holds each difference within 0.05 mV. A keel_bias of controlled sources at 0.3, 0.5 and 0.85 times G gives its hand values. A source of 10.5 mV planted between a diode and its output fails that output's row, and one of 9.5 mV does not. VBN also sets the sink of the VCP diode, so 10.5 mV on VBN moves VCP by -25.6 mV and fails both rows. The copy into VBN one finger short moves VBN by -34.1 mV and VCP by +81.6 mV, and a VCP diode twice as wide moves VCP by +153.7 mV.

## keel_trim

keel_trim steers each trim unit of keel_mirror to OUT or to VSS. Per bit, an inverter (XMIP, XMIN) makes TRIMB from TRIM, XMSO passes the unit's current from T to OUT while TRIM is high, and XMSD passes it to VSS while TRIM is low. Both switches are PMOS with their bulk on VDD. `power-keel trim` writes its layout (build/gds/keel_trim.gds) and its schematic (netlist/keel_trim.spice, the keel_trim subcircuit of keel_iref) from design/sizing.json, with the sizes of `switch` and `inverter` as `trim()` in power_keel/netlist/iref.py reads them.

| Port | Net | Layer |
|---|---|---|
| VDD | sources of XMIP0 to XMIP4, the n-well and its n+ ring | Metal2 |
| VSS | sources of XMIN0 to XMIN4, drains of XMSD0 to XMSD4 and the p+ ring | Metal2 |
| OUT | drains of XMSO0 to XMSO4 | Metal4 |
| T0 to T4 | the shared diffusion of the bit's two switches | Metal2 |
| TRIM0 to TRIM4 | gates of the bit's inverter and of its XMSD | Metal2 |

| Devices | Kind | W (um) | L (um) | Fingers |
|---|---|---|---|---|
| XMIP0 to XMIP4 | sg13_hv_pmos | 1 | 0.5 | 1 |
| XMIN0 to XMIN4 | sg13_hv_nmos | 0.5 | 0.6 | 1 |
| XMSO0 to XMSO4, XMSD0 to XMSD4 | sg13_hv_pmos | 1 | 0.5 | 1 |

The devices are drawn with the templates of power_keel.layout.mos. The bits stand side by side in bit order, bit 0 on the left, and each odd bit is the mirror image of the even bit before it. From the left, a bit holds its XMIP and then one strip of active with XMSD and XMSO, which share the T column. So bits 0 and 1, and bits 2 and 3, share one OUT drain column between their XMSO, and bits 1 and 2, and bits 3 and 4, share the VDD column of their XMIP. All fifteen PMOS sit in one row inside an n-well with a ring of ntap1 tiles to VDD. The five XMIN sit in a row above it inside a guard ring of ptap1 tiles to VSS, 1 um clear of the n-well, each XMIN above the XMIP of its bit. XMIN1 and XMIN2, and XMIN3 and XMIN4, share their VSS column.

TRIM joins the gate bars of XMIP and XMSD on Metal1 and rises on a Metal2 track over the gate of XMIN to its port above the p+ ring. TRIMB rises on Metal2 from the drain of XMIP to the drain of XMIN and reaches the gate bar of XMSO on Metal3. The VSS side of each XMSD rises on Metal2 to the p+ ring, and each T runs down on Metal2 to its port at the bottom edge. OUT is the only net on Metal4. A via stack on each of the three OUT columns carries a Metal4 riser down across the bottom of the n+ ring to a line 1 um below the n-well, over the substrate, and the port is the right-hand end of that line. OUT meets VDD wiring only where the risers cross the ring, and no TRIMB wire runs along it.

`signoff run signoff/keel_iref.toml --only drc,lvs,pex` passed keel_trim in all three checks (20 devices and 13 ports match). The cell is 19.98 um by 12.66 um (252.95 um2, signoff's keel_trim.area_um2), with 26.09 fF of wiring capacitance. The extracted netlist (build/signoff/keel_iref/netlists/keel_trim.spice) holds these capacitances of OUT:

| To | fF |
|---|---|
| VDD | 0.522 |
| TRIMB0 | 0.024 |
| TRIMB1, TRIMB2, TRIMB3, TRIMB4 | 0.031 each |
| TRIM0 | 0.003 |
| TRIM1, TRIM2, TRIM3, TRIM4 | 0.011 each |
| T0 to T4 | 0.092 to 0.105 each |
| VSS | 0.943 |

A bit's TRIMB is at VDD while its TRIM is at VSS, and the other way round, so at most 0.670 fF of this follows VDD (VDD and the five TRIMB). The same run's netlist of keel_mirror holds 7.06 fF from OUT to VDD, VCP and G (4.73, 1.62 and 0.71 fF), more than the 6.89 fF that its section above gives, so keel_mirror alone already takes the 7 fF that the plan gives the layout on OUT, and the two cells hold up to 7.73 fF (design review finding T3). Moving the Metal4 line 0.5 um or 2 um from the n-well instead of 1 um gave 0.531 and 0.503 fF to VDD.

The generator checks the spacing of its Metal2 and Metal3 wires before it writes anything. With the shortest PMOS gate (0.4 um) in the inverter, the TRIM and TRIMB tracks are 0.19 um apart, and it refuses the sizing. tests/test_trim_layout.py runs the kit's DRC on a copy with 2 um switches at L = 0.6 um and an XMIN of L = 1 um, which signoff does not see.

The planted fault shorted_trim_switch_lvs (tests/faults/shorted_trim_switch_lvs.patch) makes the generator draw Metal1 across XMSD4, from its VSS column to its T4 column. On a copy with the patch, `signoff extract signoff/keel_iref.toml keel_trim` printed "the ports VSS and T4 are shorted (that net is the substrate's)". The [[fault]] entry names lvs:keel_trim as the check that it must fail, and `signoff run --only lvs,faults` on a scratch configuration that held only keel_trim and this fault printed "caught by lvs:keel_trim". The spec half, shorted_trim_switch (tests/faults/shorted_trim_switch.patch), draws the same strip and ties T4 to VSS in the netlist generator too, so that lvs holds and the extracted macro dumps the MSB's unit into VSS at every code; trimmed_spread catches it on the extracted macro.

## Start-up cell bench

The startupcell bench (benches/startupcell.py) runs keel_startup on its own, so that the release of its layout can be judged apart from the loop. It is the sizer's sweep (see Start-up) on the netlist and model header that signoff gives it, and both decks come from `power_keel.startup.release_deck`, so the bench and the sizer sweep alike. G is forced from VDD down by 1.5 V in 2 mV steps, and a copy of B on G (the 39 fingers of `mirror.b_fingers`, its drain 0.55 V below VDD) carries the branch current that goes with the sensed current of MS. The release is the branch current at which PULLG falls through VDD/2. The bench reads the row of its corner from benches/mirror_bias.csv and the sizes of B's copy from design/sizing.json. It fails as the mirror bench does when the row is missing or does not fit the run, when keel_startup does not list the ports VDD VSS G PULLG in this order, and when PULLG never falls in the sweep.

| Figure | Meaning |
|---|---|
| release_ua | branch current at which PULLG falls through VDD/2, in uA |
| release_err_pct | release_ua over release_ua of the table, less 1, in % |

Note that G is forced, so the pull device MP takes no part in the figure. A copy with MP twice as wide gives the schematic's release to the last digit. Its off current is judged in keel_iref by the startup bench's pull_na.

With a trial configuration that adds keel_startup as a [[cell]] of netlist/keel_iref.spice, `signoff sim CONFIG startupcell --schematic --samples 0 -j 4` gave these figures on the schematic. The differences of a few parts in a million come from the rshunt of signoff's header, which the sizer's sweep leaves out. ss_hot runs at 125 C and 2.5 V with the libraries of ss_cold, so its release is the ss_cold@125C of design/sizing.json.

| Corner | release_ua (uA) | release_err_pct (%) |
|---|---|---|
| tt | 1.94551 | +0.0005 |
| ss_cold | 1.30139 | 0.0000 |
| ss_hot | 1.17234 | -0.0003 |
| ff_cold | 2.47634 | +0.0002 |
| ff_hot | 1.42017 | -0.0003 |
| sf | 1.99133 | +0.0005 |
| fs | 1.89285 | +0.0004 |

A run takes about 0.6 s of CPU time, of which ngspice takes 0.45 s. The own row startup_release holds release_err_pct within 10 % at every locked corner. On the extracted keel_startup, `signoff sim signoff/keel_iref.toml startupcell --samples 0 -j 4` gave -0.0003 to +0.0006 %.

tests/test_startupcell_bench.py runs the bench at tt on keel_startup taken from netlist/keel_iref.spice.

| Check | Bench | Second value |
|---|---|---|
| release at tt against the sizer's sweep | 1.94550 uA | 1.9455 uA in design/sizing.json (the test allows 0.1 nA) |
| release_ua of the table at every corner against the sizer's sweep | 1.17234 to 2.47634 uA | the same to four decimals |
| a keel_startup whose PULLG falls through VDD/2 where G passes V(G) of keel_iref at tt | 5.2219 uA | 39 times finger_ua, 5.2114 uA (1 %) |

The copy of B in the bench has 0.55 V across it and B's copy in keel_iref 0.35 V below its cascode, which makes up the 0.2 %. The sink MN 22 % wider gives -10.62 % and fails the row, and 18 % wider gives -8.92 %. MN 17 % narrower gives +10.60 % and fails, 14 % narrower +8.48 %. The leak twice as wide gives +38.17 %. A garbled, zero or missing release in the table, a missing table, row or variable, a sizing without the copy's length, ports in another order, a netlist without keel_startup and a copy without its sink (PULLG never falls) end the bench without a figure.

## Trim cell bench

Each trim unit of keel_mirror drives its node T through one of two PMOS switches of keel_trim. A closed switch has its gate at 0 V and its bulk on VDD, so the body effect raises its threshold to 1 to 1.5 V, and the switch is not a closed switch in triode. The trimcell bench (benches/trimcell.py) runs keel_trim on its own to show where T sits in each state and that every trim unit keeps its copy and cascode saturated over the output range (design review finding L2).

| Port | Bench |
|---|---|
| VDD | the corner's supply |
| OUT | 1.0 V, then VDD - 1.0 V |
| T0 to T4 | a current source from VDD of the unit's fingers (1, 2, 4, 8 and 16) times finger_ua of the table |
| TRIM0 to TRIM4 | all at VDD (every unit to OUT), then all at 0 V (every unit to VSS) |

The units share only OUT, which a source holds, so all five bits are set and cleared together, and the four operating points make one ngspice run. The bench fails as the mirror bench does on a missing or unfitting row and when keel_trim does not list the ports VDD VSS OUT T0 T1 T2 T3 T4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 in this order.

| Figure | Meaning |
|---|---|
| t0_out_low_v to t4_out_low_v | V(T) with the bit high, the unit steered to OUT, and OUT at 1.0 V |
| t0_vss_low_v to t4_vss_low_v | V(T) with the bit low, the unit steered to VSS, and OUT at 1.0 V |
| t0_step_low_v to t4_step_low_v | the first less the second |
| t0_out_high_v to t4_step_high_v | the same three with OUT at VDD - 1.0 V |
| trim_headroom_v | the least VDD - V(T) over the bits, both states and both OUT levels |
| trim_headroom_margin_v | trim_headroom_v less the largest trim_vsat_v of the table |

With OUT at 1.0 V both switches are saturated, and V(T) rests about a threshold above their gates in either state. It sits 0.04 to 0.53 V above OUT and moves by only 8 to 43 mV when the bit changes. With OUT at VDD - 1.0 V the switch to OUT has at least 1.5 V of gate drive and drops 1 to 55 mV. That state puts T nearest VDD, and T4 there sets trim_headroom_v at every corner.

`power-keel mirror-bias` reads vdss of each trim copy (L = 4 um) and of its cascode in the operating point of keel_iref at every corner, and keeps the largest sum over the five units as trim_vsat_v. The bench subtracts the largest of the table, 0.4698 V at ff_hot, at every corner, so that each unit stays saturated over the whole output range wherever it runs. At tt the copy and cascode of T0 have lost 0.082 % of their current at VDD - V(T) = 0.3683 V, the trim_vsat_v of tt, 7.0 % at half of it and 0.005 % at twice, so vdss marks where the current begins to fall.

With a trial configuration that adds keel_trim as a [[cell]] of netlist/keel_iref.spice, `signoff sim CONFIG trimcell --schematic --samples 0 -j 4` gave these figures on the schematic.

| Corner | V(T0) to VSS, OUT 1.0 V (V) | V(T4) to OUT, OUT 1.0 V (V) | V(T4) to OUT, OUT VDD - 1.0 V (V) | trim_headroom_v (V) | trim_vsat_v (V) | trim_headroom_margin_v (V) |
|---|---|---|---|---|---|---|
| tt | 1.3056 | 1.4962 | 2.3205 | 0.9795 | 0.3683 | 0.5097 |
| ss_cold | 1.2221 | 1.3822 | 1.5474 | 0.9526 | 0.3008 | 0.4828 |
| ss_hot | 1.1050 | 1.3195 | 1.5550 | 0.9450 | 0.4482 | 0.4752 |
| ff_cold | 1.3425 | 1.5202 | 2.6144 | 0.9856 | 0.3158 | 0.5158 |
| ff_hot | 0.9952 | 1.2325 | 1.5491 | 0.9509 | 0.4698 | 0.4811 |
| sf | 1.2719 | 1.4620 | 2.3190 | 0.9810 | 0.3667 | 0.5112 |
| fs | 1.3388 | 1.5300 | 2.3221 | 0.9779 | 0.3701 | 0.5081 |

A run takes about 0.5 s of CPU time, of which ngspice takes 0.22 s. The own row trim_headroom holds trim_headroom_margin_v at 0 V or above at every locked corner. On the extracted keel_trim, `signoff sim signoff/keel_iref.toml trimcell --samples 0 -j 4` gave 0.4752 V (ss_hot) to 0.5158 V.

tests/test_trimcell_bench.py runs the bench at tt on keel_trim taken from netlist/keel_iref.spice. V(T) in the state of mid code (T4 to OUT, T0 to T3 to VSS) agrees with the operating point of keel_iref at tt within 0.02 mV, where the test allows 20 mV. A keel_trim of controlled sources, in which a node sits its unit's current times a resistance above OUT or above VSS, gives every figure to its hand value within 10 uV, once with T4 and once with T0 setting the headroom. A switch to OUT of T2 gated by VDD leaves T2 without a path, so it rises above VDD and trim_headroom_v falls to -0.42 V, and a switch to VSS of T4 gated by VDD gives -0.49 V. Both fail the row. The arithmetic of the margin is tested 0.1 mV either side of 0, and the largest trim_vsat_v over rows given in both orders. A garbled, zero or missing finger current, a missing table, row or variable, a sizing of four trim units, ports in another order and a netlist without keel_trim end the bench without a figure.

## keel_startup

keel_startup is the start-up circuit of Start-up above, laid out as a cell of its own. `power-keel startup` writes its layout (build/gds/keel_startup.gds) and its schematic (netlist/keel_startup.spice, the keel_startup subcircuit of keel_iref) from design/sizing.json, with the sizes of `startup` and `mirror`. The startup bench probes G and PULLG, and signoff keeps only the labels of the top cell, so both are ports.

| Port | Net | Layer |
|---|---|---|
| VDD | sources of XMS and of the leak stack, the n-well and its n+ ring | Metal2 |
| VSS | sources of XMN and of the pull stack, gates of the leak stack, the far end of the resistor and the p+ ring | Metal2 |
| G | gates of XMS, drain of the pull stack | Metal3 |
| PULLG | drains of XMN and of the leak stack, gates of the pull stack | Metal3 |

| Devices | Kind | W (um) | L (um) | Fingers | In series |
|---|---|---|---|---|---|
| XMS | sg13_hv_pmos | 3.12 | 4 | 8 | 1 |
| XMD | sg13_hv_nmos | 5.72 | 2 | 1 | 1 |
| XMN | sg13_hv_nmos | 3.92 | 2 | 1 | 1 |
| XML | sg13_hv_pmos | 0.3 | 8 | 1 | 3 |
| XMP | sg13_hv_nmos | 1 | 8 | 1 | 2 |

The resistor XRS is a chain of 23 rppd segments of 0.5 um by 14 um (`startup.resistor.segments`).

The devices are drawn with the templates of power_keel.layout.mos and the segments with the rppd template of power_keel.layout.resistors, and the rows are placed and wired with the helpers of keel_bias. XMS and the leak stack sit in one PMOS row inside a ring of ntap1 tiles to VDD. Below it a guard ring of ptap1 tiles to VSS holds the NMOS row (the pull stack, XMN and XMD) and, to its right, the segments in a row at the 0.68 um pitch of keel_res. The n-well is 2 um clear of the guard ring. Each stack shares its middle diffusion. The chain enters the first segment at its upper head, on a Metal1 strip from the source column of XMD, whose top is level with that head. Neighbours are then joined on Metal1 at the lower and the upper heads in turn, and the free head of the last segment runs on Metal1 to the right side of the ring. Every source column on VDD or VSS runs down to its ring on Metal1, and XMD's drain column rises into its gate bar. Each column on sense, G or PULLG, and each gate bar that no column joins, has a Metal2 track to a Metal3 bus of its net between the rings. The track from the leak stack's gates crosses the buses and lands on the top side of the guard ring. G is also a Metal2 strap over the bar of XMS, with a via on every finger. Each bus is only as long as its tracks need, which keeps the G and PULLG buses apart. They couple by 0.17 fF, where an earlier draw with both buses run to the right edge, as in keel_bias, gave 10.5 fF. The generator starts with the PMOS row centred over the guard ring and moves it in steps of 0.25 um, up to 2 um either way, until every pair of tracks of different nets is at least 0.42 um apart. A place also fails when no gate of the leak stack lies over the guard ring, and the generator refuses a sizing for which no place fits.

`signoff run signoff/keel_iref.toml --only drc,lvs,pex` passed keel_startup in all three checks. Netgen matched nine devices on each side, once the eight fingers of XMS were merged into one device and the 23 segments into one resistor. The cell is 65.22 um by 25.91 um (1689.85 um2, signoff's keel_startup.area_um2), and the extracted netlist (build/signoff/keel_iref/netlists/keel_startup.spice) holds 92.51 fF of wiring capacitance. It holds these capacitances of the signal nets:

| Net | To VDD (fF) | To VSS (fF) | To G (fF) | To PULLG (fF) | To sense (fF) |
|---|---|---|---|---|---|
| G | 10.46 | 3.22 | | 0.17 | 2.01 |
| PULLG | 0.56 | 7.28 | 0.17 | | 2.93 |
| sense | 1.08 | 4.41 | 2.01 | 2.93 | |

The width of the cell is set by the PMOS row (61 um of active) and its height by the segments, which leaves bare field in the guard ring below the NMOS row. `make` does not run `power-keel layout-check` on keel_startup, because the cell has no matched copies.
