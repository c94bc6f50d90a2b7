# Sizing of INV_X1 and NAND2_X1

INV_X1 and NAND2_X1 are built from thin-oxide `sg13_lv_nmos` and `sg13_lv_pmos` only, with every PMOS body on VNW. Near threshold the pull-up and the pull-down must stay balanced, because an unbalanced gate loses noise margin first and so sets the minimum supply (the symmetric-topology thesis, Chapter 1). The low-voltage thesis balances its gates by poly-biasing, that is by drawing gates longer than the minimum (Article C, section 2). We use the same knob on the PMOS only, because on SG13G2 a longer NMOS is stronger but leaks 7 times more (design review B5). The NMOS therefore stays at L = 0.13 um and 0.25 um wide or narrower, and the PMOS is made weaker by a longer or narrower gate, never the NMOS wider.

The study answers one question: which PMOS width and length, and which NMOS width, give a switching threshold near VDD/2 at 0.40 V across tt, sf and fs, the lowest DC Vmin at the worst corner, and a standby leakage (VNW = 1.20 V) of at most a tenth of the kit cell's, and what that costs in delay. These were the first sizes.

| cell | NMOS W / L (um) | PMOS W / L (um) |
|---|---|---|
| INV_X1 | 0.25 / 0.13 | 0.30 / 0.30 |
| NAND2_X1 | 2 x 0.25 / 0.13 in series | 2 x 0.30 / 0.30 in parallel |

The layout limits are these. INV_X1 (1.44 um) has room for a PMOS up to about L = 0.50 um if its width stays near 0.30 um. NAND2_X1 (1.92 um) holds both PMOS in one row and becomes one site wider above about L = 0.35 um. Devices narrower than 0.30 um get flared contact pads, as the 0.25 um NMOS already has.

## How the study runs

`make study` runs `python -m erva.study.sizing`. It writes the plots here, the tables to `build/study/tables.md`, all results to `build/study/results.json`, and every deck with its log to its own folder under `build/study/`. Each ngspice run has one thread and its own folder, and the runs are spread over one worker per core. Every log is read, and a run with an error is a failure of the study, never a data point. The study has no random input.

All benches are at schematic level with ideal wires, on `cornerMOSlv.lib` (mos_tt, mos_ss, mos_sf, mos_fs). The gates are written with the sizes under study in the same form as `cells/INV_X1/INV_X1.spice` and `cells/NAND2_X1/NAND2_X1.spice`. Junction areas are the model's defaults for an unshared diffusion. The kit cells come from the kit's own schematic netlist with its drawn junction areas.

| bench | circuit | result |
|---|---|---|
| device | one transistor, \|Vds\| = VDD, \|Vgs\| swept 0 to VDD in 20 steps, PMOS body at VDD or 1.20 V | Ion at \|Vgs\| = VDD, Ioff at Vgs = 0 |
| transfer | one gate, output open, input swept 0 to VDD in 200 steps | VM where Vout = Vin, gain there |
| leakage | one gate, one operating point per input state | power delivered by VDD, VNW and every input at 1, as `erva leakage` defines it |
| Vmin | the gate's transfer curve at the trial supply, applied four times | pass or fail of a chain of 4 |
| delay | a ramp, one shaping gate, the gate under test and 4 gates of load, all alike | 50% to 50% rise and fall delay |

The sweeps are coarse. Transfer curves and leakage cover every combination of PMOS L (0.13, 0.20, 0.30, 0.35, 0.40, 0.50 um), PMOS W (0.20, 0.30, 0.40 um) and NMOS W (0.15, 0.20, 0.25 um), 54 sizes in all. Vmin and delay cover a short list of 12 of them. The process corners are tt, ss, sf and fs, each at -40, 25 and 125 C, at 0.40 V (ss also at 0.36 V for the devices). Leakage is run at tt, 25 and 125 C. NAND2_X1 is swept on input A with B at VDD, and with A and B tied together (AB).

Every number and figure below comes from one run, `python -m erva.study.sizing` at commit 0a423ee with the study scripts not yet committed. It made 7,576 ngspice runs in 313 s on 8 cores.

### DC Vmin

A gate is DC-functional at a supply when a chain of four identical gates, whose first input sits 10% of VDD off a rail, ends within 10% of that same rail, for the low and the high rail alike. The chain is computed by applying the gate's own DC transfer curve (output open) four times, so the gate current that each next stage draws is left out. Vmin is found by bisection between 0.02 and 0.40 V. Both ends are tried first and would be reported as bounds, and then 8 halvings give a step of 1.5 mV.

We compose the curve because, in our trial runs, a chain solved as one operating point did not converge at ss, -40 C at supplies up to about 0.2 V. Newton, gmin stepping and source stepping all failed, and ngspice then fell back to a pseudo-transient that reported success with every node near 0.7 VDD. The study treats any log that mentions this fallback as an error. Where the whole chain does converge, it agrees with the composed curve within the 3 mV we tried.

| cell | input | corner | Vmin (mV) | whole chain 3 mV above | whole chain 3 mV below |
|---|---|---|---|---|---|
| INV_X1 | A | tt 25 C | 79 | passes | fails |
| INV_X1 | A | sf 125 C | 165 | passes | fails |
| NAND2_X1 | A | tt 25 C | 116 | passes | fails |
| NAND2_X1 | A | sf 125 C | 220 | passes | fails |
| NAND2_X1 | AB | tt 25 C | 115 | passes | fails |
| NAND2_X1 | AB | sf 125 C | 220 | passes | fails |

## Devices

The on-current ratio Ion,p / Ion,n at 25 C is given per um (both devices 1 um wide) and at the drawn widths (PMOS 0.30 um, NMOS 0.25 um at L = 0.13 um).

| PMOS L (um) | tt 0.40 V | ss 0.40 V | sf 0.40 V | fs 0.40 V | ss 0.36 V, -40 C |
|---|---|---|---|---|---|
| 0.13 | 0.95 / 1.08 | 0.82 / 1.16 | 4.84 / 7.63 | 0.18 / 0.16 | 0.87 / 1.41 |
| 0.20 | 0.94 / 1.24 | 1.56 / 2.61 | 3.96 / 7.17 | 0.25 / 0.25 | 2.24 / 4.17 |
| 0.30 | 0.90 / 1.31 | 1.81 / 3.32 | 3.61 / 7.08 | 0.26 / 0.29 | 3.10 / 6.08 |
| 0.35 | 0.87 / 1.29 | 1.81 / 3.39 | 3.43 / 6.91 | 0.25 / 0.29 | 3.27 / 6.51 |
| 0.40 | 0.83 / 1.26 | 1.77 / 3.39 | 3.26 / 6.69 | 0.24 / 0.29 | 3.34 / 6.75 |
| 0.50 | 0.76 / 1.19 | 1.65 / 3.27 | 2.93 / 6.19 | 0.23 / 0.28 | 3.33 / 6.89 |

![On-current ratio at the drawn widths against PMOS length](ion_ratio.png)

*On-current ratio at the drawn widths, by temperature. Run: `python -m erva.study.sizing` at 0a423ee.*

Three things stand out. The process skew dwarfs anything sizing can do: at L = 0.30 um and 25 C the ratio is 7.1 at sf and 0.29 at fs, so sizing moves tt and the skewed corners follow. The 0.25 um NMOS is weak per um (0.44 uA/um against 0.56 uA/um at 1 um, tt, 25 C), so the drawn ratio sits well above the per-um one. A 0.15 um NMOS is the strongest per um (0.82 uA/um). And the longer PMOS gets stronger when cold, the reverse short-channel effect: at tt, -40 C the drawn ratio rises from 1.04 at L = 0.13 um to 1.94 at 0.30 um, while at 125 C it falls from 1.09 to 0.83.

The off-current at 0.40 V and tt, per um of width, shows what each leaks.

| device W / L (um) | 25 C, VNW = VDD (pA/um) | 25 C, VNW = 1.20 V | 125 C, VNW = VDD | 125 C, VNW = 1.20 V |
|---|---|---|---|---|
| NMOS 0.15 / 0.13 | 12.05 | | 1291 | |
| NMOS 0.20 / 0.13 | 8.87 | | 817 | |
| NMOS 0.25 / 0.13 | 8.49 | | 728 | |
| PMOS 0.30 / 0.13 | 22.37 | 0.84 | 1457 | 188 |
| PMOS 0.30 / 0.30 | 7.91 | 0.25 | 724 | 132 |
| PMOS 0.30 / 0.50 | 4.51 | 0.19 | 481 | 123 |

A 0.15 um NMOS leaks more per um than a 0.25 um one, so narrowing the NMOS from 0.25 to 0.15 um cuts its leakage by only 15% (and a 0.20 um NMOS leaks less than a 0.15 um one). Reverse bias cuts the PMOS off-current 32 times at 25 C but only 5.5 times at 125 C.

## Switching threshold

VM / VDD of INV_X1 at 0.40 V, NMOS 0.25 um and PMOS 0.30 um wide, at -40 / 25 / 125 C:

| PMOS L (um) | tt | ss | sf | fs | worst \|VM/VDD - 0.5\| over tt, sf, fs |
|---|---|---|---|---|---|
| 0.13 | 0.53 / 0.53 / 0.54 | 0.54 / 0.54 / 0.54 | 0.66 / 0.65 / 0.65 | 0.42 / 0.43 / 0.43 | 0.156 |
| 0.20 | 0.53 / 0.53 / 0.53 | 0.57 / 0.57 / 0.57 | 0.64 / 0.64 / 0.63 | 0.44 / 0.44 / 0.45 | 0.140 |
| 0.30 | 0.52 / 0.53 / 0.53 | 0.57 / 0.57 / 0.57 | 0.63 / 0.63 / 0.62 | 0.44 / 0.44 / 0.44 | 0.128 |
| 0.35 | 0.52 / 0.52 / 0.52 | 0.57 / 0.57 / 0.56 | 0.62 / 0.62 / 0.62 | 0.43 / 0.44 / 0.44 | 0.124 |
| 0.40 | 0.52 / 0.52 / 0.52 | 0.56 / 0.56 / 0.56 | 0.62 / 0.62 / 0.62 | 0.43 / 0.44 / 0.44 | 0.121 |
| 0.50 | 0.51 / 0.52 / 0.51 | 0.56 / 0.56 / 0.56 | 0.62 / 0.61 / 0.61 | 0.43 / 0.43 / 0.43 | 0.116 |

![Switching threshold against PMOS length](switching_threshold.png)

*VM / VDD at 0.40 V for INV_X1, NAND2_X1 input A and inputs AB. Run: `python -m erva.study.sizing` at 0a423ee.*

VM hardly moves with temperature. From -40 to 125 C it shifts by less than 0.01 VDD for the first sizes and by at most 0.03 VDD anywhere in the sweep, although the on-current ratio at full VDD moves by more than 2 times. VM is set at Vgs near VDD/2, where both devices are in weak inversion and follow temperature alike. In the symmetric-topology thesis (Chapter 4) the inverter needs a back bias that tracks temperature to stay balanced. At 0.40 V on SG13G2 we see no need for one.

sf lifts VM by about 0.10 VDD and fs lowers it by about 0.09 VDD, so the worst corner is sf whenever tt sits above VDD/2. Any weaker PMOS helps, and the table for every width shows the same trend. NMOS width matters little (VM at tt, 25 C moves by 0.01 VDD from 0.15 to 0.25 um). NAND2_X1 on input A follows INV_X1 within 0.01 VDD. With both inputs switching, two parallel PMOS face two NMOS in series, and VM rises to 0.58 to 0.61 VDD at tt and 0.68 to 0.71 VDD at sf for the first sizes. That is the stacking asymmetry of Chapter 1 of the symmetric-topology thesis, and no PMOS length within the sweep removes it.

## Leakage

Mean leakage over the input states at 0.40 V and tt, in pW, and its ratio to the kit cell's (sg13g2_inv_1 with NMOS 0.74 / 0.13 um and PMOS 1.12 / 0.13 um, sg13g2_nand2_1 alike, bodies on VDD):

| cell | Wn / Wp / Lp (um) | 25 C, VNW = VDD | 25 C, VNW = 1.20 V | 125 C, VNW = VDD | 125 C, VNW = 1.20 V |
|---|---|---|---|---|---|
| INV_X1 | kit sg13g2_inv_1 | 5.86 | | 427.4 | |
| INV_X1 | 0.25 / 0.30 / 0.30 | 0.93 (0.158) | 0.47 (0.080) | 79.9 (0.187) | 84.8 (0.198) |
| INV_X1 | 0.25 / 0.20 / 0.30 | 0.79 (0.135) | 0.45 (0.078) | 66.0 (0.154) | 66.9 (0.157) |
| NAND2_X1 | kit sg13g2_nand2_1 | 6.14 | | 441.7 | |
| NAND2_X1 | 0.25 / 0.30 / 0.30 | 1.02 (0.166) | 0.56 (0.092) | 85.6 (0.194) | 126.7 (0.287) |
| NAND2_X1 | 0.25 / 0.20 / 0.30 | 0.87 (0.142) | 0.54 (0.088) | 71.7 (0.162) | 95.4 (0.216) |

![Leakage ratio to the kit cell against PMOS length](leakage.png)

*Mean leakage over the kit cell's at 0.40 V, tt. Run: `python -m erva.study.sizing` at 0a423ee.*

With VNW at 1.20 V the first sizes already meet the goal at 25 C (8.0% and 9.2%). What is left is NMOS leakage. INV_X1 draws 0.90 pW with A = 0 and 0.04 pW with A = 1, and the PMOS length hardly changes the mean once the well is reverse-biased. At 125 C the reverse bias no longer pays. The VNW source then delivers junction leakage (54 pW to INV_X1 and 109 pW to NAND2_X1 with every input low, first sizes), and NAND2_X1 leaks 126.7 pW against 85.6 pW at VNW = VDD. These junction currents scale with the drain and source areas, which the layout shares, so `erva leakage` on the extracted netlists must confirm them. Note that the rule that reverse bias cuts the leakage of every state with the pull-up off by 3 times is a typical-corner rule and does not hold hot.

## DC Vmin

![DC Vmin against PMOS length](vmin.png)

*DC Vmin of the chain of four at every process and temperature. Run: `python -m erva.study.sizing` at 0a423ee.*

For every size on the short list the worst corner is sf at 125 C, where a strong PMOS fights a weak NMOS with the poorest subthreshold slope. Only the weakest PMOS tried (0.20 / 0.50 um) pulls sf down to fs in INV_X1. The first sizes give 165 mV (INV_X1) and 220 mV (NAND2_X1) at the worst corner, and at the CI corners 79 and 106 mV (INV_X1, tt 25 C and ss -40 C) and 116 and 140 mV (NAND2_X1). All are below the 0.25 V target. Inputs A and AB of NAND2_X1 give the same worst Vmin.

## Choice

| Wn / Wp / Lp (um) | INV VM off | NAND2 A VM off | INV Vmin (mV) | NAND2 Vmin (mV) | INV standby / kit | NAND2 standby / kit | INV delay tt | INV delay ss | NAND2 delay tt | NAND2 delay ss |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.25 / 0.30 / 0.13 | 0.156 | 0.157 | 197 | 255 | 0.086 | 0.098 | 0.97 | 1.32 | 0.94 | 1.08 |
| 0.25 / 0.30 / 0.20 | 0.140 | 0.142 | 179 | 235 | 0.082 | 0.093 | 0.95 | 1.00 | 0.95 | 0.97 |
| 0.25 / 0.30 / 0.30 | 0.128 | 0.130 | 165 | 220 | 0.080 | 0.092 | 1.00 | 1.00 | 1.00 | 1.00 |
| 0.25 / 0.30 / 0.35 | 0.124 | 0.126 | 161 | 214 | 0.080 | 0.092 | 1.04 | 1.02 | 1.04 | 1.02 |
| 0.25 / 0.30 / 0.40 | 0.121 | 0.121 | 157 | 210 | 0.080 | 0.092 | 1.09 | 1.05 | 1.07 | 1.05 |
| 0.25 / 0.30 / 0.50 | 0.116 | 0.116 | 149 | 203 | 0.080 | 0.092 | 1.21 | 1.10 | 1.16 | 1.10 |
| 0.25 / 0.20 / 0.30 | 0.121 | 0.121 | 155 | 210 | 0.078 | 0.088 | 1.01 | 0.93 | 0.91 | 0.85 |
| 0.25 / 0.40 / 0.30 | 0.138 | 0.144 | 174 | 229 | 0.083 | 0.096 | 1.05 | 1.12 | 1.13 | 1.17 |
| 0.15 / 0.30 / 0.30 | 0.136 | 0.137 | 161 | 216 | 0.069 | 0.081 | 0.76 | 1.10 | 0.72 | 1.08 |
| 0.20 / 0.30 / 0.30 | 0.135 | 0.138 | 170 | 225 | 0.068 | 0.079 | 0.96 | 1.15 | 0.97 | 1.15 |
| 0.25 / 0.20 / 0.35 | 0.117 | 0.117 | 151 | 204 | 0.078 | 0.087 | 1.05 | 0.94 | 0.93 | 0.87 |
| 0.25 / 0.20 / 0.50 | 0.108 | 0.108 | 143 | 191 | 0.077 | 0.087 | 1.19 | 0.99 | 1.03 | 0.92 |

"VM off" is the worst \|VM/VDD - 0.5\| over tt, sf and fs at the three temperatures. Vmin is the worst of the 12 corners. Standby is the mean leakage at tt, 25 C and 0.40 V with VNW = 1.20 V over the kit cell's. Delay is the fanout-of-4 delay (mean of rise and fall) over the first sizes', at tt, 25 C, 0.40 V and at ss, -40 C, 0.36 V. The first sizes' own delays are 10.3 / 10.5 ns (INV_X1) and 16.4 / 24.4 ns (NAND2_X1) at tt, and 2.14 / 3.32 us and 4.36 / 9.17 us at ss, -40 C.

![Worst Vmin against delay for the short list](short_list.png)

*Worst DC Vmin against the delay at ss, -40 C, first sizes in red. Run: `python -m erva.study.sizing` at 0a423ee.*

The first sizes already meet every goal, but one change does better on every figure we measured: a narrower PMOS. We choose the following sizes for both cells.

| cell | NMOS W / L (um) | PMOS W / L (um) |
|---|---|---|
| INV_X1 | 0.25 / 0.13 | 0.20 / 0.30 |
| NAND2_X1 | 2 x 0.25 / 0.13 | 2 x 0.20 / 0.30 |

Against the first sizes, the 0.20 um PMOS brings VM at tt to 0.51 VDD and the worst VM offset from 0.128 to 0.121. It lowers the worst Vmin from 165 to 155 mV (INV_X1) and from 220 to 210 mV (NAND2_X1), and at ss, -40 C from 106 to 96 mV and from 140 to 128 mV. Standby leakage falls to 7.8% and 8.8% of the kit cells', and hot reverse-biased leakage falls by a fifth to a quarter (INV_X1 84.8 to 66.9 pW, NAND2_X1 126.7 to 95.4 pW) because the PMOS junctions shrink. It costs no speed. The smaller PMOS gate loads the driver less, so the fanout-of-4 delay changes by +1% (INV_X1) and -9% (NAND2_X1) at tt and by -7% and -15% at ss, -40 C, and at 1.2 V by +3% and -2%. Neither cell changes width, since the gate length stays at 0.30 um. The cells in `cells/` are drawn at these sizes, and their extracted figures (leakage with VNW bias, Vmin, delay) are in `doc/leakage.md`, `doc/compare.md` and the datasheets under `doc/cells/`.

The change has two costs. The PMOS needs flared contact pads, as the NMOS has. And its gate area falls from 0.090 to 0.060 um2, which by the usual area law raises its threshold mismatch by about 22%. It stays the larger device, since the NMOS gate is 0.0325 um2, but the mismatch was not simulated.

We did not take the longer options. A 0.50 um PMOS of 0.20 um in INV_X1 would lower its worst Vmin a further 12 mV (to 143 mV, now limited equally by sf and fs) for 19% more delay than the first sizes at tt and twice their delay at 1.2 V. In NAND2_X1 it would also cost a site. L = 0.35 um in NAND2_X1 gains 6 mV for 2% more delay at 0.40 V and 19% at 1.2 V, at the edge of its row. A narrower NMOS is the reserve. At 0.20 um it brings standby leakage to 6.8% and 7.9% of the kit cells', but it is 15% slower at ss, -40 C and raises Vmin there by 6 mV, and 0.15 um leaks no less than 0.20 um. We keep it for the case where the extracted NAND2_X1 comes out above the 10% goal.

## Not studied

- Mismatch. Near threshold a local threshold shift moves VM and Vmin more than anything above, and the kit's mismatch models were not run.
- Layout. There are no parasitics, the junction areas are the model's defaults, and shared diffusions are not modelled, so the hot leakage with reverse bias in particular needs the extracted netlists.
- The sign-off Vmin. `erva vmin` runs transient vectors with four INV_X1 loads and a settling time, so it will report somewhat higher values than this DC chain, which also leaves out the gate current of each next stage.
- The ff corner, sf and fs at 0.36 V, and VM at supplies other than 0.40 V.
- Forward bias of VNW.
