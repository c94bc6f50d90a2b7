<!-- made by `python -m erva.study.dff_pg --work build/study_dff --out doc/study` at commit abfe172 (study files not yet committed); edit the study, not this file -->
# DFF_PG flip-flop study

DFF_PG is the library's positive-edge flip-flop, in which Q takes D at the rising edge of CK. It is a master-slave pair of static latches, the master open while CK is low and the slave open while CK is high, and each latch is entered through a single-transistor pass gate, as in the pass-gate flip-flop (cell 9) of the low-voltage thesis (Even Låte, doctoral thesis, Article A, sections 2.1 and 2.2). The thesis's own form uses one clock phase, a PMOS pass gate into the master and an NMOS pass gate into the slave. On SG13G2 at 0.36 V and -40 C a single transistor passes one of the two levels only weakly, so this study tries the thesis's form against forms that suit this process, and records what each costs beside a transmission-gate flip-flop.

The study chose the **differential form** for DFF_PG, the only pass-gate form that met every acceptance row. Its clock is parked **high** in standby. With mismatch, all 30 samples at slow_0p36V_m40C capture up to 9.31 kHz. On the extracted netlist of the drawn cell it **keeps the choice** in capture, retention and the all-sample clock (8.73 kHz).

## Forms

Every form has the ports D, CK, Q, VDD, VNW and VSS, and every PMOS body is on VNW. The inverters that read a latch node are called readers, and each latch closes through a weaker feedback inverter and a feedback gate. Sizes are W / L in um.

| form | pass and feedback gates | devices | sites (width) |
|---|---|---|---|
| thesis | PMOS pass gate into the master, NMOS into the slave, one clock phase | 12 | 8 (3.84 um) |
| all-NMOS | all-NMOS pass gates, long pass devices, local clock inverter | 14 | 13 (6.24 um) |
| complementary | long NMOS pass gates, PMOS feedback gates, local clock inverter | 14 | 11 (5.28 um) |
| differential | differential NMOS pass gates into the master, transmission-gate feedback, local clock and data inverters | 23 | 18 (8.64 um) |
| transmission gate | transmission gates, local clock inverters | 20 | 12 (5.76 um) |

The feedback inverters are 0.15 / 0.13 (NMOS) and 0.15 / 0.30 (PMOS), except in the differential form. The thesis's form is drawn with INV_X1 readers, 0.30 / 0.13 pass gates and 0.15 / 0.13 feedback gates. The all-NMOS and complementary forms pass through NMOS of 0.25 / 0.50. At ss and -40 C a 0.50 um NMOS drives about 120 times more than a 0.13 um one (the reverse short-channel effect), so the long NMOS is the strongest pass device this process has. An NMOS still passes a 1 only up to a level that rises with the logarithm of time, so the readers behind these gates carry a long NMOS (0.20 / 0.50) and a 0.40 / 0.30 PMOS, which sets their switching threshold below the weak 1. The feedback gates are 0.25 / 0.13 NMOS in the all-NMOS form and 0.25 / 0.30 PMOS in the complementary form. The transmission-gate form uses INV_X1 sizes for its pass gates and readers.

The all-NMOS form's weak 1 also sets its timing. The master node keeps rising for milliseconds after D has changed, so the clock-to-Q of a captured 1 depends on how long D was steady, and a setup time taken by a 10% clock-to-Q push-out grows to milliseconds at the slow corner. The differential form removes the weak levels. A second master pass gate (0.25 / 0.50, on cn) writes the inverse of D, from a local data inverter sized as a reader, into the reader's output m2, so each master node takes its 0 through a fully-on NMOS. D drives gates only. The first master pass gate takes D from two inverters in series (NMOS 0.20 / 0.20, PMOS 0.40 / 0.30), because a pass gate fed from the pin sends the master's charge back into the driving cell, which then needs far more setup than the Liberty's capacitor on D suggests. A 0.15 / 0.30 PMOS beside each feedback gate (on cn in the master, on CK in the slave) restores the 1 of a closed latch. Its feedback-inverter PMOS are 0.30 / 0.30, wide enough to carry the off current of the long pass gates at fs and 125 C while VNW reverse-biases them, and its clock inverter's NMOS is 0.25 / 0.20, so that cn follows CK closely enough for one flip-flop to drive another directly. The slave still takes a 1 through its NMOS pass gate, which is 0.75 / 0.50.

Trial runs at slow_0p36V_m40C led to this form. A PMOS half-keeper on each latch node fails to capture at sf and -40 C, where a 0.15 / 0.13 PMOS drives about 14 times the current of the driving INV_X1's NMOS. Without the PMOS feedback gates the clock-to-Q of a 1 behind a 100 us clock ramp is 8.0 us with D set up 61 us ahead and 4.4 us with D set up 16 ms ahead, and with them 8.8 us in both cases. With a 0.13 um clock-inverter NMOS cn lags CK by about 2.6 us, longer than the clock-to-Q, so the second flip-flop of a pair sees its D change while its master is still open and ends the high phase 17% of VDD off its rail. With a 0.50 um one the master shuts before it has settled. With a 0.55 um slave pass gate one of the 30 mismatch samples of the drawn cell fails to capture with 61 us phases, and with 0.75 um all 30 do.

These sizes were picked in trial runs over the reader, pass-gate and feedback-gate sizes, which are not part of the study's run. The slow corners want a low reader threshold and the hot fs corner in standby wants a strong reader PMOS and a strong feedback gate, and the margin between them is narrow (see the closest retention case under Choice).

The area is an estimate in the manner of the drawn cells (INV_X1 has 3 sites, NAND2_X1 4 and BUF_X2 5): every NMOS stands under a PMOS in one gate column of one site, two sites go to the cell's ends, and a gate longer than 0.30 um widens its column by the extra length. A form with more NMOS than PMOS pays for the empty PMOS places.

The chosen form's devices, as `cells/DFF_PG/DFF_PG.spice` holds them:

| device | type | drain | gate | source | W / L (um) |
|---|---|---|---|---|---|
| XN0 | NMOS | cn | CK | VSS | 0.25 / 0.20 |
| XP0 | PMOS | cn | CK | VDD | 0.20 / 0.30 |
| XN1 | NMOS | dd | cn | m1 | 0.25 / 0.50 |
| XN2 | NMOS | m2 | m1 | VSS | 0.20 / 0.50 |
| XP1 | PMOS | m2 | m1 | VDD | 0.40 / 0.30 |
| XN3 | NMOS | mf | m2 | VSS | 0.15 / 0.13 |
| XP2 | PMOS | mf | m2 | VDD | 0.30 / 0.30 |
| XN4 | NMOS | mf | CK | m1 | 0.25 / 0.13 |
| XN5 | NMOS | m2 | CK | s1 | 0.75 / 0.50 |
| XN6 | NMOS | Q | s1 | VSS | 0.20 / 0.50 |
| XP3 | PMOS | Q | s1 | VDD | 0.40 / 0.30 |
| XN7 | NMOS | sf | Q | VSS | 0.15 / 0.13 |
| XP4 | PMOS | sf | Q | VDD | 0.30 / 0.30 |
| XN8 | NMOS | sf | cn | s1 | 0.25 / 0.13 |
| XN9 | NMOS | db | D | VSS | 0.20 / 0.50 |
| XP5 | PMOS | db | D | VDD | 0.40 / 0.30 |
| XN10 | NMOS | db | cn | m2 | 0.25 / 0.50 |
| XP6 | PMOS | mf | cn | m1 | 0.15 / 0.30 |
| XP7 | PMOS | sf | CK | s1 | 0.15 / 0.30 |
| XN11 | NMOS | dx | D | VSS | 0.20 / 0.20 |
| XP8 | PMOS | dx | D | VDD | 0.40 / 0.30 |
| XN12 | NMOS | dd | dx | VSS | 0.20 / 0.20 |
| XP9 | PMOS | dd | dx | VDD | 0.40 / 0.30 |

The extracted row runs the differential form as drawn. Its netlist `build/extracted/DFF_PG.spice` is Magic's extraction of the DFF_PG layout (`signoff extract signoff/erva.toml DFF_PG`), and the benches instantiate it in place of the form's own lines. It holds the form's 23 devices on the same nodes, with the drain and source areas and perimeters of the layout, and 103 capacitors of 11.85 fF in all, with no resistors. The devices carry `pre_layout=0`, with which the kit's model shortens its overlap length (`lov`) by 9 nm and its charge length offset (`dlq`) by 20 nm.

The extracted devices are the kit's own sg13_lv_nmos and sg13_lv_pmos instances, so the mismatch models reach them as they reach the schematic's. We check this before the run, because an extracted device with its junction areas given takes another branch of the kit's model than a schematic device. The cell alone is taken to an operating point on `mos_ss_mismatch` at seeds 1101 and 1102, and each device's threshold shift (`delvto`) and mobility factor (`factuo`) is read back. The run stops unless every device has both off their nominal values and changed between the seeds. At seed 1101 the 23 shifts lie between -34.1 mV and 48.8 mV.

## Benches

The benches follow the thesis's test methods (Even Låte, doctoral thesis, Article A, section 2.3). Two INV_X1 in series drive CK and D from ideal sources, four INV_X1 load Q, and D changes at every falling edge of CK, so that each rising edge writes the value opposite the stored one. The cell has its own VDD and VNW sources. Q is judged at the end of every high phase and of the low phase after it, and it must lie within 10% of VDD of the right rail, a stricter level than the thesis's 25% and 75%. Every form runs at schematic level and the extracted row on its extracted subcircuit, both on `cornerMOSlv.lib`, with one ngspice thread per run, Gear integration and an absolute current tolerance of 1 fA. A run whose log holds an error, or whose operating point needed ngspice's pseudo-transient fallback, stops the study. The exceptions are runs that stall in ngspice's step control (timestep too small), as a mismatch sample can on a driver's edge. A capture run is run once more with a step a third as long, and a pair run once more with the trapezoidal rule.

| bench | what runs | judged by |
|---|---|---|
| capture | Q starts opposite the first value, then four rising edges write 0, 1, 0, 1 with 61 us phases (8.192 kHz) | Q at every probe |
| retention | a 1 or a 0 written with 61 us phases, CK parked low or high, D set to the opposite value, VNW raised from VDD to 1.20 V over 61 us, then 1 s of standby with steps of at most 1 ms | Q at the end of the transient, and Q of an operating point started from the final node voltages |
| mismatch | the capture bench on `mos_ss_mismatch` at -40 C and 0.36 V, 30 samples with seeds 1101 to 1130, every device of the bench drawn anew | every sample captures |
| clock-to-Q | the capture bench at the CI corners | CK at the pin to Q, both at half VDD, the slower of the two edges of each direction |
| pair | the capture bench with eight edges writing 0, 1, 0, 1, 1, 0, 0, 1 and a second flip-flop on the same clock pin whose D is the first one's Q, four INV_X1 on its Q | the second Q at every probe, one cycle behind |
| push-out | the capture bench at slow_0p36V_m40C with 16 ms phases, so D is steady 16 ms before each edge instead of 61 us | the clock-to-Q of each direction against the capture bench's |
| energy | at typ_0p40V_25C with 1 us phases, D toggling for two cycles, then steady at 1 and at 0 for two cycles each | energy from the cell's VDD and VNW, plus VDD times the charge the drivers put into CK and D on their rising edges, per cycle |
| leakage | four copies (stored Q at 0 and 1, D at 0 and 1) at DC, CK at the standby level, every node started at its state and settled by a 10 ms transient, then an operating point | power from every source, the mean over D for each stored state |

The retention judgement has two parts because a weak node can drift for hundreds of milliseconds. The operating point started from the final state finds the equilibrium that the drift is heading to, and a state that has none near it ends on the other rail.

## Acceptance

A form is accepted when it captures both values at every corner below, keeps both states for 1 s at every retention corner with CK at the level its datasheet names, and captures in all 30 mismatch samples with 1 ms phases, so that function and not speed is judged. It must also settle within one phase at slow_0p36V_m40C. Its clock-to-Q with D set up 61 us ahead of the edge may exceed that with D set up 16 ms ahead by at most 10%. This is the study's own form of the characteriser's 10% push-out rule, with a reference taken at one fixed age of D, so a form that passes should have a setup time shorter than one phase of the 8.192 kHz clock. The cross-checks compare it with the characterised setup. And a flip-flop driving another one's D directly must pass the new value only at the next edge, at every CI corner, so that its hold time is shorter than its own clock-to-Q.

### Capture with 61 us phases, driving four INV_X1

| form | typ_0p40V_25C | slow_0p36V_m40C | typ_1p20V_25C | sf_0p36V_m40C | fs_0p36V_m40C | sf_0p36V_125C | fs_0p36V_125C |
|---|---|---|---|---|---|---|---|
| thesis | yes | **no** | yes | **no** | **no** | yes | yes |
| all-NMOS | yes | yes | yes | yes | yes | yes | yes |
| complementary | yes | yes | yes | yes | yes | yes | **no** |
| differential | yes | yes | yes | yes | yes | yes | yes |
| transmission gate | yes | yes | yes | yes | yes | yes | yes |
| differential, extracted | yes | yes | yes | yes | yes | yes | yes |

### A pair with 61 us phases

| form | typ_0p40V_25C | slow_0p36V_m40C | typ_1p20V_25C |
|---|---|---|---|
| thesis | yes | **no** | yes |
| all-NMOS | yes | yes | yes |
| complementary | yes | yes | yes |
| differential | yes | yes | yes |
| transmission gate | yes | yes | yes |
| differential, extracted | yes | yes | yes |

### Clock-to-Q at slow_0p36V_m40C against the age of D

Clock-to-Q is given as Q rising / Q falling in us, and the push-out is the larger growth of the two.

| form | D 61 us ahead | D 16 ms ahead | push-out | settles |
|---|---|---|---|---|
| thesis | - | 3.93 / 2507 | - | **no** |
| all-NMOS | 1.28 / 23.8 | 0.862 / 23.8 | +48.4% | **no** |
| complementary | 4.6 / 22.2 | 0.985 / 20.4 | +367.0% | **no** |
| differential | 1.11 / 12.7 | 1.1 / 12.7 | +1.3% | yes |
| transmission gate | 12.8 / 9.45 | 12.8 / 9.45 | +0.0% | yes |
| differential, extracted | 1.36 / 16.5 | 1.34 / 16.5 | +1.6% | yes |

### Retention for 1 s in standby, stored 0 / stored 1

VNW is 1.20 V, VDD is the corner's supply and D is held at the opposite value. The named level is the one with fewer losses, and between equals the one with the lower standby leakage. The extracted row is named at the level of the form it holds, which its datasheet gives.

| form | CK | slow_0p36V_m40C | tt_0p40V_85C | sf_0p36V_125C | fs_0p36V_125C |
|---|---|---|---|---|---|
| thesis | low | **no** / **no** | yes / yes | yes / yes | yes / **no** |
| thesis | high (named) | **no** / yes | yes / yes | yes / yes | yes / yes |
| all-NMOS | low | yes / yes | yes / yes | yes / yes | yes / yes |
| all-NMOS | high (named) | yes / yes | yes / yes | yes / yes | yes / yes |
| complementary | low | yes / **no** | yes / **no** | yes / **no** | **no** / **no** |
| complementary | high (named) | **no** / yes | **no** / yes | **no** / yes | **no** / **no** |
| differential | low | yes / yes | yes / yes | yes / yes | yes / yes |
| differential | high (named) | yes / yes | yes / yes | yes / yes | yes / yes |
| transmission gate | low (named) | yes / yes | yes / yes | yes / yes | yes / yes |
| transmission gate | high | yes / yes | yes / yes | yes / yes | yes / yes |
| differential, extracted | low | yes / yes | yes / yes | yes / yes | yes / yes |
| differential, extracted | high (named) | yes / yes | yes / yes | yes / yes | yes / yes |

### Mismatch at slow_0p36V_m40C

The highest all-sample clock is found by bisection of the phase on a log scale, in 7 halvings between 61 us and 1 ms, or between 4 us and 61 us when 61 us already passes. It is the clock of the shortest phase at which every sample captured.

| form | capture, 1 ms phases | capture, 61 us phases | highest all-sample clock |
|---|---|---|---|
| thesis | 0 of 30 | 0 of 30 | none |
| all-NMOS | 30 of 30 | 24 of 30 | 5.53 kHz |
| complementary | 30 of 30 | 24 of 30 | 5.78 kHz |
| differential | 30 of 30 | 30 of 30 | 9.31 kHz |
| transmission gate | 30 of 30 | 30 of 30 | 10.14 kHz |
| differential, extracted | 30 of 30 | 30 of 30 | 8.73 kHz |

## Figures

Clock-to-Q is given as Q rising / Q falling, energy per cycle as data toggling / data steady, and leakage as stored 0 / stored 1 at typ_0p40V_25C with CK at the form's named level. A dash marks a corner where the form does not capture, and a lost state is one the cell can't hold at DC. An energy marked (fails) comes from a form that does not capture in the energy bench, so it is not the energy of a working cycle. The extracted row repeats its form's area estimate.

| form | devices | sites (um) | clock-to-Q typ_0p40V_25C (ns) | clock-to-Q slow_0p36V_m40C (us) | clock-to-Q typ_1p20V_25C (ps) | energy (fJ) | leakage, VNW = VDD (pW) | leakage, VNW = 1.20 V (pW) |
|---|---|---|---|---|---|---|---|---|
| thesis | 12 | 8 (3.84) | 21 / 1215 | - | 262 / 476 | 0.76 / 0.41 (fails) | 4.3 / 4.6 | 1.8 / 1.7 |
| all-NMOS | 14 | 13 (6.24) | 8.84 / 43.6 | 1.28 / 23.8 | 283 / 496 | 1.57 / 0.59 | 21.4 / 64.8 | 18.9 / 19.0 |
| complementary | 14 | 11 (5.28) | 9.92 / 37.8 | 4.6 / 22.2 | 349 / 459 | 1.60 / 0.58 | 68.5 / 21.5 | lost / 19.1 |
| differential | 23 | 18 (8.64) | 11.2 / 34.4 | 1.11 / 12.7 | 305 / 420 | 2.91 / 0.94 | 38.1 / 38.4 | 33.6 / 34.0 |
| transmission gate | 20 | 12 (5.76) | 46.3 / 34.7 | 12.8 / 9.45 | 411 / 267 | 1.81 / 0.83 | 5.3 / 5.3 | 3.0 / 3.1 |
| differential, extracted | 23 | 18 (8.64) | 13.7 / 47 | 1.36 / 16.5 | 310 / 536 | 4.44 / 1.73 | 38.0 / 38.3 | 33.5 / 33.8 |

![Q and the slave's latch node at slow_0p36V_m40C](dff_pg_capture.png)

*Q (solid) and the slave's latch node (dotted) of each form and of the extracted cell in the capture bench at slow_0p36V_m40C. Run: `python -m erva.study.dff_pg --work build/study_dff --out doc/study` at commit abfe172 (study files not yet committed).*

## Choice

The differential form is the only pass-gate form that is accepted, so DFF_PG takes it, at 18 sites (8.64 um) and 23 devices.
The transmission-gate form is accepted too, at 12 sites and 20 devices, and stays the comparison row.
Note that by the area estimate it is 6 sites narrower than DFF_PG, and that DFF_PG leaks 11.0 times as much in standby (VNW at 1.20 V, mean of the stored states), so on this process the single-transistor gates save devices but neither area nor leakage.

The closest retention case of DFF_PG with CK high is a stored 1 at fs_0p36V_125C, where Q ends 4.7% of VDD off its rail against the 10% allowed.

The datasheet names CK **high** in standby. Both levels keep every state at every retention corner, and this one leaks less.

Every sample captures at 8.192 kHz, so the block's clock stays at 8.192 kHz.

### The drawn cell

On its extracted netlist the differential form keeps the choice. It captures at 7 of the 7 capture corners, keeps 8 of the 8 stored states with CK high and captures in 30 of 30 mismatch samples with 1 ms phases and 30 of 30 with 61 us phases.
Its closest retention case is a stored 1 at fs_0p36V_125C, where Q ends 4.7% of VDD off its rail.
With CK low it loses 0 of the 8 states.
All samples capture up to 8.73 kHz, against 9.31 kHz at schematic level, so the block's clock of 8.192 kHz stands.

The drawn cell's figures against its schematic's, with CK high for leakage:

| figure | differential | differential, extracted | ratio |
|---|---|---|---|
| clock-to-Q, Q rising, typ_0p40V_25C (ns) | 11.2 | 13.7 | 1.22 |
| clock-to-Q, Q falling, typ_0p40V_25C (ns) | 34.4 | 47 | 1.36 |
| clock-to-Q, Q rising, slow_0p36V_m40C (us) | 1.11 | 1.36 | 1.22 |
| clock-to-Q, Q falling, slow_0p36V_m40C (us) | 12.7 | 16.5 | 1.30 |
| clock-to-Q, Q rising, typ_1p20V_25C (ps) | 305 | 310 | 1.02 |
| clock-to-Q, Q falling, typ_1p20V_25C (ps) | 420 | 536 | 1.28 |
| energy per cycle, data toggling (fJ) | 2.91 | 4.44 | 1.52 |
| energy per cycle, data steady (fJ) | 0.94 | 1.73 | 1.83 |
| leakage, stored 0, VNW = 1.20 V (pW) | 33.6 | 33.5 | 1.00 |
| leakage, stored 1, VNW = 1.20 V (pW) | 34.0 | 33.8 | 1.00 |

### Misses

| form | row | figure |
|---|---|---|
| thesis | capture at slow_0p36V_m40C | Q 100% of VDD off its rail |
| thesis | capture at sf_0p36V_m40C | Q 100% of VDD off its rail |
| thesis | capture at fs_0p36V_m40C | Q 100% of VDD off its rail |
| thesis | retention of 0 at slow_0p36V_m40C, CK high | not written |
| thesis | a pair at slow_0p36V_m40C | second Q 100% of VDD off its rail |
| thesis | clock-to-Q at slow_0p36V_m40C, D set up 61 us against 16 ms ahead | no capture |
| thesis | mismatch capture with 1 ms phases | 0 of 30 samples capture |
| all-NMOS | clock-to-Q at slow_0p36V_m40C, D set up 61 us against 16 ms ahead | +48.4% |
| complementary | capture at fs_0p36V_125C | Q 100% of VDD off its rail |
| complementary | retention of 0 at slow_0p36V_m40C, CK high | Q 0.360 V after 1 s and 0.360 V at DC, rail 0.00 V |
| complementary | retention of 0 at tt_0p40V_85C, CK high | Q 0.399 V after 1 s and 0.399 V at DC, rail 0.00 V |
| complementary | retention of 0 at sf_0p36V_125C, CK high | Q 0.359 V after 1 s and 0.359 V at DC, rail 0.00 V |
| complementary | retention of 0 at fs_0p36V_125C, CK high | not written |
| complementary | retention of 1 at fs_0p36V_125C, CK high | Q 0.000 V after 1 s and 0.000 V at DC, rail 0.36 V |
| complementary | clock-to-Q at slow_0p36V_m40C, D set up 61 us against 16 ms ahead | +367.0% |

## Cross-checks

Each figure kind is checked once against a second estimate in `tests/test_study_dff.py`. The chosen form's clock-to-Q at typ_0p40V_25C, the mean of its rising and falling Q, must lie within a factor of two of two INV_X1 fanout-of-4 stages (its pass gate and its reader). Its retention bench at tt, 85 C, shortened to 20 ms, must end within 1% of VDD of the same standby circuit started at the ideal stored state. And the chosen form with its pass gates made 0.15 / 0.13, like the thesis's form, must fail to capture at slow_0p36V_m40C. The push-out row is compared with the characteriser, whose setup times for the chosen form at slow_0p36V_m40C must all be shorter than one 61 us phase where the row passes.

## Not studied

- Wire resistance, which the extraction does not hold.
- The other forms as drawn, because only the chosen form has a layout.
- Setup and hold times, which the characteriser measures. The push-out row bounds the setup time at the slow corner only.
- Mismatch at the retention corners, and at any corner other than slow_0p36V_m40C.
- The kit's sg13g2_dfrbpq_1, which `doc/compare.md` runs through the same energy bench.

## Run

Every figure here comes from one run: `python -m erva.study.dff_pg --work build/study_dff --out doc/study` at commit abfe172 (study files not yet committed), with `build/extracted/DFF_PG.spice` (SHA-256 e5dac9146981...) as the extracted cell, 1,819 ngspice runs in 10.3 minutes on 3 workers of a machine with 8 cores. The work folder `build/study_dff/` holds every deck and log and `results.json`, and `python -m erva.study.dff_pg --reuse` writes this page again from it.
