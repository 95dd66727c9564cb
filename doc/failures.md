# Design failures

Each failure met during design, with its cause and fix. Figures name the run that showed them.

## 1. 2.0 GHz setting too wide with every resistor branch off

The ac bench at the 2.0 GHz setting gave 254 MHz at tt and 260 MHz at ss_hot (schematic, first-cut blocks, resistor code 0), against the 250 MHz limit. An AC run of the chip admittance at RFIN at 2 GHz (tt, all codes 0) gave 0.36 mS, of which 0.26 mS was the substrate branch under the input block's plates, 0.03 mS the varactor bank and 0.03 mS the LNA stand-in.

Cause: the substrate loss of the unshielded input block, taken from the kit's cap_rfcmim equations, is more than three times the off-state budget at 2.0 GHz.

Fix: a grounded Metal1 shield under the input block, booked as 208 fF (130 fF plus 60%) of lossless plate capacitance. The same run then gave 0.10 mS, and the tune bench gave 2.14 GHz at tt and 2.07 GHz at ff_hot_cmax for the highest code.

## 2. Gate feeds as a loss

With 20 kohm rhigh feeds, the resistor bank with every switch off loaded RFIN with 42 uS at 2 GHz (block run, tt), about half of the off-state budget. The gate capacitance of an off switch turns its feed into a shunt loss. The feeds are now 200 kohm, which gives 6.5 uS.

## 3. Miller loss of the LNA stand-in

With a 300 ohm drain load the stand-in's input reached 138 fF and 114 uS at 2 GHz (block run, tt), more than the whole off-state budget. A 100 ohm load, which holds the gain near 1.6 as a cascode would, gives 33 uS including its gate feed.

## 4. rsil values 2% low

The first length formula for the branch resistors allowed for 0.01 um of width offset, and the kit's model adds a second 0.01 um, so the 1 kohm branch measured 981 ohm (block run, tt). Lengths now use a 0.52 um effective width, and every branch is within 0.01% at tt.

## 5. PDK taken from the environment

The machine sets PDK to another kit, so a table script that relied on the environment looked for the wrong .spiceinit and failed. The scripts now set PDK from the kit named in the limits file.

## 6. Hold resistors and long rhigh as lumped elements

A 100 kohm rhigh holding an Xk node, simulated as one device, showed 9.1 uS of loss at 2 GHz against 12.8 uS when split into pieces (block run, tt). At that length the body is a distributed line, and the kit's model lumps its capacitance at the two ends. The hold resistors are drawn and simulated as four 25 kohm pieces, and the tuning feed as four pieces of about 17 kohm.

## 7. Resistor branches as distributed lines

The first settings search, bounded only below by a^4 R of 5.5 kohm, chose R = 2.66 kohm and a = 1.95, which puts a 38.5 kohm branch in rsil (about 2.7 mm at minimum width). A block run of an 8.6 kohm rsil split into twelve pieces conducted 65% more at 2 GHz than the same rsil as one device, and a 5.8 kohm one 17% more. The search now also keeps a^4 R at 6 kohm or less, breaks near-ties of the worst error by the RMS error, and every branch is drawn and simulated as pieces of about 850 ohm. The bank was redrawn to the result, R = 3.09 kohm and a = 1.18.

## 8. Removing the hold resistors

In a transient with a VTUNE step from 0 to 1.2 V, an Xk node with no hold resistor was driven to 0.79 V and was still at 0.68 V after 20 us (scratch run, tt). With 100 kohm it peaks at 50 mV and is back to 0.1 mV by 10 us. The hold resistors stay.

## 9. 1.5 GHz resistor trim short before the shield

The first settings table, with the unshielded input block, left -0.038 mS of resistor trim at the 1.5 GHz setting (design/table.py, tt block runs), against the 0.2 mS that the loss budget needs. The substrate loss there was about 0.16 mS. With the shield (failure 1) and the varactor code that leaves the most trim (every branch on at low VTUNE), the trim is 0.206 mS.

## 10. Two-tone record under-sampled in the main bench

The first main bench ran the whole transient with steps of up to 20 ns, and the time step never shrank when the tones started, so the 16 ns window held 193 points (stub run, tt). A repeating PWL source whose corners fall every 10 ps from the tone start, driving only a resistor, now forces fine steps there while the quiet wait keeps its coarse steps.

## 11. LNA stand-in loop stalled the p1db transient

With the mirror bias of the LNA stand-in regulated by an ideal gain of 50 and no capacitance on the replica's drain, the p1db bench stopped with "timestep too small" at the replica's drain node (signoff sim, p1db, tt, schematic). The loop was faster than the RF it had to ignore. A 10 pF capacitor on the replica's drain and a gain of 20 slow the loop to near 1 GHz, and the stand-in still holds 1.98 mA (p1db and idle benches, tt, extracted core).

## 12. PCell names clashing in the top cell

The four block scripts each made their kit devices from the kit's PCells under the PCell's own cell names, so two blocks made different cells under one name in the top GDS. Every device cell is now named after its block and its index (pirf_<block>_<n>).

## 13. Magic's well capacitance counted twice

Magic books each n-well's area capacitance straight from Xk to VSS, and the own netlist added the drawn junction with its substrate branch as well. The own netlist now removes Magic's well capacitance on each Xk, writes the junction from the drawn well in series with the substrate path in its place, and stops if Magic's figure ever exceeds the drawn junction (tests/test_extracted.py).

## 14. Main bench stopped at the end of its record

On the extracted core the main bench's second transient stopped at its last point with a time step of 4e-21 s (signoff sim, main, tt). The guide source that forces 10 ps steps during the tones had a corner on the record's last instant. Its corners now sit 5 ps off that grid, and the run completes (main bench, tt, extracted core).

## 15. p1db level counter lost

After an operating point was added ahead of the p1db sweep to print the stand-in's current, the level counter was created in the operating point's plot, which the sweep's "destroy all" removes, and the run failed on its first level (signoff sim, p1db, tt). The counter now lives in the const plot, and the operating point runs after the sweep.

## 16. Loss of the off Xk wells at 2.0 GHz

On the extracted core, with every code at 0, RFIN was loaded with 0.388 mS at 2 GHz (signoff sim, loss, tt), against the off-state budget of 0.08 mS, and the settings table made from the extracted core puts the 2.0 GHz setting at 254 MHz (design/table.py, tt; signoff sim, ac, tt, 254.4 MHz). A block run of the extracted netlist (tt) with each well's substrate resistance set to 1 mohm gave 0.112 mS, so the junction and substrate branches of the off wells carry about 0.26 mS. Their resistance from the kit's cap_rfcmim equations, 534 to 585 ohm, lies near 1/(wCj) at 2 GHz, where such a branch loses most. The output block's substrate branch carries 0.015 mS (same block run with cap_cmim in its place).

Attempts:

1. Hold resistors of 200 kohm in place of 100 kohm changed the loss by about 2 uS (loss bench, tt, schematic with the well branches). Reverted.
2. Varactor switch rows of eleven fingers in place of ten lower the swing of each off Xk node. Loss 0.373 mS (signoff sim, loss, tt, extracted core), 1.5 GHz trim back over 0.2 mS, f_high 2.078 GHz at ff_hot_cmax. Kept.
3. Twelve and fourteen fingers, with the switches scaled in the extracted netlist (block run, tt): 0.368 and 0.349 mS at 2 GHz, but 31 and 59 fF more at RFIN with every branch off, which would take f_high at ff_hot_cmax under the 2.075 GHz of tune_high_wiring. Rejected.

The plan's first lever, Xk held at VDD when off, was ruled out by analysis. With source, drain and well tied to Xk, the varactor's gate-to-well voltage would run from -1.2 to 0 V, into inversion, where its capacitance approaches the maximum, and the off branches would lose the low capacitance that sets f_high. The estimate gives the substrate tap ring beside each well no credit, because the kit has no data that ties such a ring to the path under the well. The next lever is the wiring between TANK and the Xk nodes inside the varactor bank, 345 fF in Magic's extraction, which lies in parallel with the varactors and raises the swing of each off Xk node. A block run of the extracted netlist (tt) with it halved gave 0.350 mS at 2 GHz and 16 fF less at RFIN, which would also pay for wider switches. It needs the unit rows redrawn and was not tried. bw_2g0 and offstate_2g0 stay in signoff/pending with these figures.

## 17. No room for the wiring's cap corner at ss_hot

The project row tune_high_wiring first held f_high at ff_hot_cmax alone, taken as the corner of largest capacitance. The whole run (.ci/run, 2026-12-23, extracted core) put the lowest f_high at ss_hot instead, 2.067 GHz, where the capacitors are also at wcs and the slow switches carry more drain capacitance. The row now covers both corners with cap wcs and misses at ss_hot by 8 MHz. The room was taken by the switch rows of eleven fingers (section 16, attempt 2), which restored the 1.5 GHz trim and cost about 1.4% of f_high. The TANK to Xk wiring inside the varactor bank (section 16) is the lever for both. The row stays in signoff/pending.

## 18. Model fitted to the state it was judged at

The first model took the drawn core's own loads from core runs with the varactor code all off and all on, per VTUNE step and without bounds. The 1.0 GHz setting (code 11110) lay inside that fit, so model_bw_1g0 read 0.2% whatever the blocks did. With the planted well-path slip the fit returned a negative TANK conductance and halved a 9% bandwidth error (model review, finding M1). The loads are now fitted to the all-off runs alone, bounded at zero or above, and the model bench compares the whole filter at the three table settings and at the lowest code, none of them in the fit. The slip now shows as 12.9% at the lowest code (signoff sim, model, tt) and fails the project row model_bw.

## 19. Runner stopped on a recovered operating point

The shared ngspice runner first treated "singular matrix" and "stepping failed" as failures. At ff_hot_cmax the LNA stand-in's block run printed a singular-matrix warning on its gate feed, and dynamic gmin stepping then converged, so the operating point was sound but the model bench exited 1 (signoff sim, model, five corners). The runner now fails on an ngspice error and on a fallback to a transient operating point, which ngspice prints once every stepping method has failed.

## 20. Substrate paths of the Xk junctions inconsistent

The off Xk wells had a substrate path from the kit's cap_rfcmim equations (534 to 585 ohm), which are fitted to MIM plates over field oxide, while the drains of the varactor switches, about 80 um2 of n+ junction on X4, had their bulk on an ideal VSS. Every junction on an Xk node now has its path from one estimate in `layout/extracted.py`: sideways through the 3.75 um epitaxial layer of 20 ohm cm to the nearest substrate tap strip facing each side of the drawn footprint, in parallel with the spreading path into the 50 ohm cm substrate, each with its dielectric current beside it. The switch's bulk sits on its own node, so its source junction and gate see the same body. With today's bank this gives 2.6 to 4.5 kohm for the wells and 3.2 to 10 kohm for the switches. A loss run of the extracted core with the estimate written in by hand (tt, every code 0, 2 GHz) gave 0.323 mS against 0.373 mS before: 0.201 mS with the switch paths left ideal, so the wells lose less than before (about 0.08 against 0.26 mS) and the switch drains take about 0.12 mS. The tune bench put f_high 108 MHz higher at tt (2.196 GHz), because the drain junction now reaches VSS through the source junction in series.

## 21. 1.5 GHz resistor trim short with the switch drains' path

With the estimate of section 20 the settings search on the same core left 0.185 mS of resistor trim at the 1.5 GHz setting (design/table.py, tt block runs), under the 0.2 mS that bw_1g5 needs at ss_hot, and put the 2.0 GHz setting at 242.2 MHz. The off branches at 1.5 GHz now lose through their switch drains as well.

Candidate units were then scored on the 1.5 GHz trim, the 1.0 GHz setting and bw_2g0 together, each by settings-table runs (tt) of the extracted core with the candidate's unit resistance, well junction and TANK-to-Xk wiring written in by scaling. The scaling factors are estimates from the drawing rules, not drawn candidates. The results are given in the following table.

| Unit | Unit R (ohm) | Junction | Wiring | Switch width | 1.5 GHz trim (mS) | bw_2g0 (MHz) | f_high at ss_hot (GHz) |
|---|---|---|---|---|---|---|---|
| 16 x 0.5 um (before) | 13.2 | 1.00 | 1.00 | 1.00 | 0.185 | 242.2 | 2.180 |
| 16 x 0.5 um, well at minimum enclosure | 13.2 | 0.94 | 1.00 | 1.00 | 0.186 | 241.6 | |
| 10 x 0.8 um | 22.6 | 0.78 | 0.70 | 1.00 | 0.193 | 236.2 | |
| 10 x 0.8 um | 22.6 | 0.78 | 0.70 | 1.15 | 0.207 | 231.8 | |
| 8 x 1.0 um | 29.6 | 0.67 | 0.55 | 1.00 | 0.190 | 233.0 | 2.213 |
| 8 x 1.0 um | 29.6 | 0.67 | 0.55 | 1.25 | 0.210 | 229.7 | 2.163 |
| 8 x 1.0 um | 29.6 | 0.67 | 0.55 | 1.50 | 0.224 | 228.7 | 2.120 |
| 4 x 2.0 um | 72 | 0.50 | 0.30 | 1.00 | 0.079 | 235.9 | |

Wider fingers cut the n-well per unit of gate and the TANK-to-Xk wiring, which rides mostly on the poly over the well, so the off Xk nodes swing less. Their series resistance costs trim at 1.0 and 1.5 GHz, where 26 to 31 units are on, and wider switches pay that back while they also lower the swing of each off node. Eight 1.0 um fingers with switches 1.27 times wider (rows of fourteen fingers) were drawn.

## 22. Magic's Xk wiring taken for well capacitance

Section 13 took Magic's capacitance from each Xk to VSS for the n-well's area capacitance and removed it from the own netlist. The kit's Magic extraction rules give the n-well no capacitance (the values are marked TBD). With every well drawn 3.4 um wider, Magic's figure on Xk4 fell by 1.0 fF, and it grows with the switch fingers instead (77.4 fF with eleven fingers a row and 102.0 fF with fourteen, make extract). It is wiring, and with the shorter wells of the eight-finger unit it exceeded the drawn junction on Xk2, so the own netlist stopped. The own netlist now keeps Magic's capacitance on every Xk and adds the drawn well's junction in series with its substrate path, 8.7 fF (Xk0) to 102 fF (Xk4) more to VSS than the core runs before carried.

## 23. First drawn eight-finger bank lost more than its scoring runs

The first drawing of the chosen bank, with a substrate tap strip 0.95 um beside each well and switch rows of fourteen fingers, loaded RFIN with 0.367 mS at 2 GHz (loss bench, tt, extracted core), put the 2.0 GHz setting at 246.8 MHz (design/table.py, tt) and f_high at 2.053 GHz at ss_hot (signoff sim, tune), under the 2.075 GHz of tune_high_wiring. With the wells' junctions opened the loss fell to 0.190 mS, so the wells took 0.177 mS where the scoring runs of section 21 had put them near 0.05 mS.

Cause: the scoring runs had kept the cap_rfcmim substrate capacitance (50 to 70 fF) beside each well's path from the old netlist, which shunted the substrate node, while the new estimate's dielectric capacitance is a few fF. Magic's Xk wiring, kept since section 22, also took f_high down.

Fix, in three steps, each on the extracted core at tt (loss bench; settings table; tune at ss_hot), given in the following table.

| Step | Loss at 2 GHz (mS) | bw_2g0 (MHz) | 1.5 GHz trim (mS) | f_high at ss_hot (GHz) |
|---|---|---|---|---|
| as first drawn | 0.367 | 246.8 | 0.213 | 2.053 |
| strips 10 um or more from the wells, switch rows of thirteen fingers | 0.269 | 229.7 | 0.207 | 2.088 |
| the same, substrate from the grid solve of the epitaxial sheet (design review, F3) | 0.325 | 237.9 | 0.207 | 2.084 |
| switch strip beyond the hold resistor, 13 um from the far fingers | 0.241 | 225.9 | 0.207 | 2.091 |

The last row is the drawn bank. Its 2.0 GHz setting is 227.3 MHz at ff_cold (signoff sim, ac).

## 24. Off-state loss out of reach

The off-state loss at RFIN at 2 GHz (every code 0, VTUNE 0) of the drawn core was split by item in loss runs of the extracted netlist at tt, each with one item removed, given in the following table. The items outside the wells were removed with the wells' junctions opened.

| Item | Loss (mS) |
|---|---|
| whole filter and LNA stand-in | 0.241 |
| n-well junctions and their substrate paths | 0.077 |
| switch drains' substrate paths | 0.045 |
| hold resistors | 0.033 |
| LNA stand-in | 0.029 |
| tuning feed | 0.017 |
| output block's substrate branch (cap_rfcmim against cap_cmim) | 0.015 |
| series resistance of the off varactor units | 0.010 |
| drivers' gate feeds | 0.010 |
| resistor bank, every branch off | 0.007 |

With no loss at all in the wells and switch drains, the other items still come to 0.121 mS, against the 0.08 mS budget of the project row offstate_2g0, and the LNA stand-in, the output block and the tuning feed at the plan's 50 kohm or more give 0.061 mS of that alone. Three attempts are recorded. The unit of eight 1.0 um fingers, as first drawn, gave 0.367 mS, against 0.323 mS for the old bank under the estimate of section 20, so it gained nothing alone. The tap strips moved away from the wells and switches then gave 0.241 mS (section 23, kept). Hold resistors of 200 kohm on the drawn core gave 0.237 mS, in a run with the hold pieces lengthened in the extracted netlist, and were not kept. The row stays in signoff/pending as out of reach.

## 25. Stretch row of 0.9 GHz not tried in layout

The drawn core reaches 0.960 GHz with the lowest code at ss_cold_cmin and 2.091 GHz with the highest at ss_hot (signoff sim, tune, extracted core). The 0.9 GHz stretch row needs about 15% more bank, which would add about 15% to the all-off bank capacitance as well and put f_high near 2.0 GHz at ss_hot, under the 2.075 GHz of tune_high_wiring, which takes the freed capacitance first (design review, E3). It was not drawn, and the best pair is the one above.

## 26. Band B's 2.70 GHz setting too wide on the plan's pair

On the plan's pair for band B (Ls 16.4 nH, Lp 4.95 nH, Leff 3.80 nH, each coil with a Q of 30 at 1.91 GHz, 80 fF pad), the 2.70 GHz setting (varactor code 3, VTUNE 0.14 V, resistor code 0, 2.699 GHz at tt) gave 261.1 to 263.2 MHz at 15.5 to 15.8 dB over the five corners (AC of the extracted core, scratch decks with the kit's corner libraries as `signoff sim` loads them). Codes 1 and 2 reach 2.70 GHz only at a higher VTUNE with more off units and gave 266.6 and 271.0 MHz at tt, so code 3 is the setting.

The bandwidth was split by item in loss runs of the same extracted core at 2.7 GHz, with the setting's codes and VTUNE and one item removed at a time. The items outside the wells were removed with the wells' junctions opened, and the gate feeds by holding each switch gate on an ideal source at its code level (a gate tied to its driver's output through a short loses more, 0.407 mS at tt, because the driver's output resistance then sits behind the switch's gate-drain capacitance). The shares are converted at 1/(2 pi C) of the tank at the setting, 174 MHz a mS at tt and 172 MHz a mS at ff_hot_cmax. The split is given in the following table.

| Item | tt (mS) | tt (MHz) | ff_hot_cmax (mS) | ff_hot_cmax (MHz) |
|---|---|---|---|---|
| whole bandwidth, AC run | | 261.1 | | 263.2 |
| 50 ohm share, Rs Leff / (2 pi Ls^2) | | 112.5 | | 112.5 |
| both coils, f/Q (Q 28.3 at 2.7 GHz) | | 95.3 | | 94.5 |
| chip and LNA stand-in at RFIN | 0.312 | 54.3 | 0.336 | 57.7 |
| n-well junctions and their substrate paths | 0.071 | 12.4 | 0.073 | 12.5 |
| LNA stand-in | 0.046 | 8.0 | 0.041 | 7.0 |
| switch drains' substrate paths | 0.040 | 7.0 | 0.043 | 7.3 |
| on switches of branches 0 and 1 | 0.033 | 5.7 | 0.035 | 6.1 |
| drivers' gate feeds | 0.027 | 4.7 | 0.032 | 5.6 |
| hold resistors | 0.025 | 4.3 | 0.031 | 5.4 |
| tuning feed | 0.023 | 4.0 | 0.034 | 5.8 |
| output block's substrate branch (cap_rfcmim against cap_cmim) | 0.023 | 4.1 | 0.024 | 4.0 |
| series resistance of the three on units | 0.020 | 3.5 | 0.022 | 3.8 |
| series resistance of the off units | 0.017 | 2.9 | 0.017 | 3.0 |
| resistor bank, every branch off | 0.009 | 1.6 | 0.011 | 1.9 |
| left with every item above removed | 0.005 | 0.9 | 0.009 | 1.6 |
| wiring over bare substrate (design review H1), hand estimate, not in the extracted netlist | 0.03 to 0.16 | 6 to 27 | 0.03 to 0.16 | 6 to 27 |

The shares outside the wells add up to 0.264 mS at tt against the 0.236 mS that they leave when all are removed together, because each removal changes the swing of the off Xk nodes (0.67 to 0.69 of RFIN at 2.7 GHz). The 50 ohm share, the coils and the chip add up to 262.1 and 264.7 MHz, within 1 and 1.5 MHz of the AC runs.

The wiring estimate was made by hand in scratch netlists, because the extracted netlist does not yet carry it. RFIN's bare part is about 19 fF (181 fF less about 162 fF of bottom plates over their shield, by the kit's Magic coefficients of 10.0 aF/um2 and 29.9 aF/um from Metal5 to Metal1), and TANK's 45 fF was taken as bare. At the finding's rate for plates over bare substrate (about 1 mS a pF at 2 GHz, written as a series resistance of 6.3 ps over each capacitance, about 1.8 mS a pF at 2.7 GHz), RFIN alone adds 0.034 mS and RFIN with TANK 0.111 mS. The Xk wiring to VSS (190 fF) written onto the switch bodies' substrate nodes adds 0.043 mS at tt (0.046 mS at ff_hot_cmax) and takes 69 fF off RFIN. All three together add 0.157 mS at ff_hot_cmax. The estimate in the extracted netlist that followed (section 29) put 0.273 mS more at ff_hot_cmax, above this range.

Cause: the 50 ohm share of the plan's pair (112.5 MHz) is far more than 12 dB needs, and the off-state share (about 58 MHz) with both coils' 95 MHz leaves no room for 230 MHz. The pair and Cx are set in section 27, and the bank's loss in section 28.

## 27. Band B's pair and the tolerance of Cx

Band B's pair was chosen on the 50 ohm share at the worst corner of the 2.70 GHz setting, with Leff set by the two edges (highest code at 2.80 GHz or above at ss_hot and ff_hot_cmax, lowest code at 1.40 GHz or below at every corner). Every run below is an AC run of the extracted core with the kit's corner libraries (scratch decks), each coil with a Q of 30 at 1.91 GHz, the 80 fF pad, the lowest code at VTUNE min(1.2 V, VDD) with resistor code 26 and the highest at VTUNE 0 with resistor code 0. The lowest code was highest at ss_cold_cmin (1.296 GHz, 3.964 pF at RFIN with the pad) and the highest code lowest at ss_hot (2.818 GHz, 0.839 pF) on the plan's pair.

A lossless Cx at RFB was bounded by (C_high + Cx) / (C_low + Cx) of 4.0 or more at those corners, with Cx at the opposite limits of its tolerance. A sub-picofarad C0G chip capacitor of the customary tight grade is held to plus or minus 0.05 pF, which limits the nominal Cx to 0.12 pF, and the standard value of 0.10 pF was taken. With Leff 3.24 nH (Ls 16.7 nH) the lowest code at ss_cold_cmin with Cx at 0.05 pF reached 1.4013 GHz and missed its edge, so Leff was raised to 3.257 nH (Ls 16.8 nH, Lp 4.04 nH). The results are given in the following table (setting code 5 at VTUNE 0.107 V with Cx, code 3 without).

| Pair | Cx | Lowest code at ss_cold_cmin | Highest code at ss_hot / ff_hot_cmax | 2.70 GHz setting, worst corner |
|---|---|---|---|---|
| plan, Ls 16.4 nH, Lp 4.95 nH | none | 1.296 GHz | 2.818 / 2.822 GHz | 263.2 MHz, 15.5 dB |
| Ls 16.8 nH, Lp 4.04 nH | 0.10 pF | not run | not run | 238.9 MHz, 12.1 dB |
| Ls 16.8 nH, Lp 4.04 nH | 0.05 and 0.15 pF | 1.398 GHz (0.05 pF) | 2.805 / 2.808 GHz (0.15 pF) | 246.4 MHz, 11.4 dB (0.05 pF) |
| Ls 18.2 nH, Lp 4.85 nH | none | | | 242.6 MHz, 11.9 dB |
| Ls 18.1 nH, Lp 4.858 nH, strip of section 28 | none | 1.296 GHz | 2.811 / 2.814 GHz | 241.1 MHz, 12.3 dB |

Cx's tolerance moves the 2.70 GHz setting's centre, which no corner retunes. At ss_hot the centre moved from 2.682 GHz to 2.747 GHz with Cx at 0.05 pF and to 2.621 GHz at 0.15 pF, and at ss_cold_cmin from 2.717 GHz to 2.784 and 2.654 GHz, about plus or minus 65 MHz (2.4%), or two settings of 33.3 MHz. Against that Cx buys about 4 MHz at 12 dB (238.9 against about 242.6 MHz with no Cx at the same return loss).

Fix: no Cx. Band B's pair is Ls 18.1 nH and Lp 4.858 nH (Leff 3.83 nH), which keeps 11 MHz of room at the top edge at ss_hot and 104 MHz at the lower edge, and gives 239.1 to 241.1 MHz at 12.3 to 12.5 dB at the 2.70 GHz setting (code 3, VTUNE 0.064 V) on the core of section 28 without the wiring's substrate paths. The aim of 230 MHz at 12 dB is not reached (section 29).

## 28. Off-state loss of the varactor bank at band B's top

After the split of section 26 the bank's candidates were scored in loss runs of scratch copies of the extracted core: band B's 2.70 GHz setting at ff_hot_cmax, the single band's 2.0 GHz setting (code 3, VTUNE 0.17 V) and 1.5 GHz setting (code 31, VTUNE 0.0135 V, resistor code 0) at tt, and every code 0 at ss_hot, with f_high from AC runs on the single-band board. The results are given in the following table, in mS at RFIN with the LNA stand-in (netlist without the wiring's substrate paths).

| Candidate | How measured | 2.70 at ff_hot_cmax | 2.0 setting | 1.5 setting | f_high ss_hot / ff_hot_cmax (GHz) |
|---|---|---|---|---|---|
| drawn core before | extracted | 0.3363 | 0.2463 | 0.1875 | 2.0912 / 2.0937 |
| switch tap strip 19.5 um from the far Activ edge (drawn) | extracted | 0.3221 | 0.2325 | 0.1875 | 2.0913 / 2.0938 |
| switches moved 4 um from their wells, strip with them | drawn records shifted, substrate re-solved | 0.3338 | 0.2441 | 0.1875 | |
| switch rows of branches 0 and 1, 1.5 times wider | devices scaled | 0.3246 | 0.2403 | 0.1847 | 2.0839 / 2.0864 |
| hold of 200 kohm as eight rhigh pieces of 0.5 um (Rhi.a minimum) | hold chains replaced | no gain (0.0015 mS more than the same chain at 100 kohm, netlist with wiring paths) | | | |
| hold as an ideal 100 kohm, no capacitance (bound only) | hold chains replaced | 0.3200 | 0.2396 | 0.1875 | |
| output block as a shielded cap_cmim, 5 fF more plate capacitance | devices replaced | 0.3126 | 0.2311 | 0.1780 | 2.1030 / 2.1056 |

Three attempts are recorded. The wider switches of branches 0 and 1 were rejected, because they help only settings with those branches on, take f_high at ss_hot to 2.084 GHz, and band B's setting with a Cx uses branches 0 and 2. A hold with less capacitance per ohm does not exist in the kit: rhigh is drawn at its minimum width already, and a longer line loses the same. The switch tap strip was moved to 19.5 um from the far Activ edge of the switch rows (layout/varbank.py, which now checks the far edge of every row against LU.b, because the kit's LU.b check passes a row once any part of it is in reach). On the drawn core it gives 0.224 mS in the loss bench at tt (0.241 before), 223.4 MHz of bw_2g0 at ss_hot and 224.8 MHz at ff_cold (signoff sim, ac), f_high of 2.091 and 2.094 GHz at ss_hot and ff_hot_cmax and f_low of 0.960 GHz at ss_cold_cmin (signoff sim, tune), the same 1.5 GHz trim of 0.207 mS (design/table.py on that netlist, tt), all without the wiring's substrate paths. With the paths of section 29 the strip still gains 0.011 to 0.024 mS at band B's top over the substrate sweep (half to twice). The shielded output block was proposed and not drawn, because it had not been reviewed.

## 29. Wiring over bare substrate takes the upper settings over their limits

With the wiring of RFIN, LNA and TANK over bare substrate given its substrate path (layout/extracted.py, 33.3, 8.7 and 37.2 fF bare), the drawn core of section 28 gave bw_2g0 of 265.8 MHz at ss_hot and 268.7 MHz at ff_cold (signoff sim, ac, extracted core), against the specification's 250 MHz, and the loss bench 0.435 mS at tt. The settings search stopped with 0.045 mS of 1.5 GHz trim (design/table.py, tt), under the 0.2 mS that bw_1g5 needs, so design/table.sp was not rewritten. Band B's 2.70 GHz setting gave 294.3 to 296.8 MHz at 8.5 to 8.6 dB on the pair of section 27 and 313.9 to 316.5 MHz at 10.5 to 10.7 dB on the plan's pair (AC, extracted core with the paths, scratch decks). The loss at band B's top at ff_hot_cmax is 0.609 mS, against 0.336 mS without the paths.

Cause: the wiring lies in the low-resistance regime of its path (wCR of about 0.1 at 2.7 GHz), where its loss grows with the path's resistance and as f^2. Most of it is the fringe of the input block's plates beyond the 1 um shield edge, the output block with its guard ring, the RFIN and LNA routes on Metal5 over the resistor bank, and the TANK pads and straps beside the bank.

Fix, not yet drawn: a scratch drawing with the input block's Metal1 shield extended 8 um beyond the plates on the left, right and top gave 0.498 mS at band B's top at ff_hot_cmax (0.481 to 0.528 mS over the sweep), 0.367 mS at the 2.0 GHz setting, 0.270 mS at the 1.5 GHz setting and f_high of 2.096 GHz at ss_hot (loss and AC runs, scratch extraction). The plates' lower edge (beside the tuning feed), the output block, the routes and the pads remain. The shield that was then drawn, and where the rows are judged since, are given in sections 33 and 35.

## 30. A function call inside a ternary in the two-band rig

The first bench/rig2.sp picked each setting's values with a `.func` called on both sides of a ternary. ngspice expanded only one of the two calls and stopped with "Undefined parameter [pick]" (tune2 deck, tt). The selection is now written out as plain ternaries, and tests/test_rig.py runs ngspice on the rig's own selection lines with every table value distinct.

## 31. Two extracted cores too slow on the default solver

With both extracted cores in one deck, ngspice's default sparse solver took 6 minutes for the tune2 bench at tt and 87 s for one p1db level, of which 77 s went to factoring the matrix. With KLU the same p1db level took 3.7 s with the same waveform to seven digits, and ac_b gave the same figures in 6 s against 62 s (signoff sim, tt, extracted cores). signoff/pirf2.toml therefore sets `klu` in its simulator options. No bench of the two-band filter runs `.noise`, which KLU breaks.

## 32. p1db figure taken across a coarse step

bench/p1db_post.py interpolated the 1 dB point wherever the gain crossed it, so a sweep trimmed to coarse steps near the crossing would have given a guessed figure from a 4 to 6 dB step. It now takes `--step-max` and fails when the crossing lies in a wider step than that (tests/test_measure.py), and both two-band p1db benches pass 1 dB.

## 33. 1.5 GHz trim under its budget with the wiring's substrate paths

After the shield was carried round the coupling block and over the open space above the resistor bank, 15.9 fF of RFIN, 15.8 fF of TANK and 7.2 fF of LNA still lay over bare substrate (layout/wiring.py, `make extract`). With that wiring given its substrate path in the own netlist, the settings search on the drawn core of section 28 stopped with 0.151 mS of resistor trim at the 1.5 GHz setting (design/table.py, tt block runs), under the 0.2 mS that bw_1g5 needs at ss_hot, so no table could be made from that netlist. A further shield under the gate channel and along the drivers' edge cut the bare part to 14.3 fF on RFIN and 13.3 fF on TANK (make extract on a trial merge), too little to restore the trim, and was not taken.

Cause: the remaining bare wiring lies in the low-resistance regime of its path, where its loss grows with the path's resistance, and at 1.5 GHz it takes about 0.05 mS of the trim. Most of it is the Metal5 RFIN and LNA routes to the left edge, the output block's ring and the TANK pads beside the bank.

Fix, not yet made: a grounded shield under those routes and pads, which changes the core's drawing and needs its own design review, with f_high at ss_hot checked against the extra plate capacitance. Until then the rows of both products are judged on the netlist without the wiring's paths (build/extracted/pirf_own.spice), the netlist with them is written beside it (pirf_wired.spice) for loss runs, and the item stands in signoff/pending.

## 34. Band B's wiring room lost to the shields

On the core with the shields of section 33 and the pair of section 27 (Ls 18.1 nH, Lp 4.858 nH), band B's highest code reached 2.797 GHz at ss_hot (signoff sim, tune2, extracted cores), under the 2.80 GHz of tune_b_high_wiring, because the shields added 3.4 fF at RFIN and 4 fF at TANK. Lp was cut to 4.81 nH (Leff 3.80 nH), which gave 2.809 GHz at ss_hot, 1.307 GHz for the lowest code at ss_cold_cmin, and 237.1 to 239.1 MHz at 12.3 to 12.5 dB at the 2.70 GHz setting over the five corners (signoff sim, tune2 and ac_b, extracted cores, table_b.sp made on that pair).

## 35. bw_2g0 over its limit with the wiring's paths on the first shield

With the wiring over bare substrate first given its substrate path, the drawn core with the input block's original shield loaded RFIN with 0.443 mS at 2.0 GHz at tt and 0.469 mS at ff_hot_cmax (loss bench, extracted core), and bw_2g0 came to 267.0 MHz at tt and 266.2 MHz at ss_hot (ac bench, previous table). The plates' fringe beyond the 1 um shield edge, both gaps beside the coupling block, the RFIN line above the output block's ring and the open space round the core reached bare substrate. The grounded Metal1 shield was carried over all of these, with a 1 um slit and 0.7 um gaps to hold the Metal1 slit and wide-metal spacing rules, and bw_2g0 with the paths came to 237.4 MHz at tt and 237.2 MHz at ss_hot on the same table. The shield costs f_high: without the paths f_high at ss_hot went from 2.091 to 2.081 GHz (signoff sim, tune).

The first bare-part estimate took a uniform 8 um fringe strip round each shape and disagreed with Magic on the shielded drawing. layout/wiring.py now screens each fringe by Magic's own rule, with each layer's decay length fitted to Magic's extraction of probe plates, and eleven probe cases agree with Magic within 0.01%. Magic cuts each fringe at its 8 um halo and books the rest to the substrate whatever lies beyond, which puts 28.0 fF of RFIN and 27.7 fF of TANK over the substrate (Magic on a copy whose substrate taps had lost their p+ implant), against 15.9 and 15.8 fF with each fringe carried on to 40 um. Under Magic's cut bw_2g0 with the paths would be 257.7 MHz at tt. The estimate that carries the fringe on is the one used.

## 36. P1dB at 2.0 GHz read on a coarse time step

The P1dB run at the 2.0 GHz setting (p1db_2g0, the copy of the p1db deck that `design/configs.py` writes, extracted core, tt, doc/stress.md) gave -6.104 dBm, and the datasheet carried it. The copy keeps the deck's largest time step of 20 ps, 50 points per cycle at 1.0 GHz but 25 at 2.0 GHz. The run read 13.62 dB of gain at -30 dBm, and the gain appeared to rise by 0.43 dB with level before it fell, so the 1 dB point was found late. Reruns of the same case outside the project, not kept in it, gave 14.47 dB in AC and, at a largest step of 10 and 5 ps, 14.34 and 14.45 dB at -30 dBm and -8.16 and -8.22 dBm for P1dB.

Cause: a time step chosen for the 1.0 GHz tone, copied unchanged to a tone twice as fast.

Fix: the 2.0 GHz figure is withdrawn from the datasheet, the stress record and the model's P1dB plot. No row of the specification is judged on it; p1db_1g0 runs at 1.0 GHz. Not yet made: a step set from the tone in the copies, which `make stress` still runs as before.

## 37. Shield within 0.6 um of the output block's ring

The Metal1 shield above and to the right of the output block's ring lay 0.53 um from the ring's Metal1, over runs of 18 to 48 um, where rule M1.f asks 0.6 um beside Metal1 wider than 10 um. The kit's deck (run_drc.py, table metal1, run here on that drawing) reported nothing: its M1.f takes the separation between Metal1 and its own wide part, and the shield and the ring are one merged Metal1 polygon, so the gap is a notch that the check passes over (the same separation in KLayout's Python module gives one marker for two boxes 0.53 um apart and none once a third box joins them).

Cause: the shield was placed 0.5 um from the ring's outline, whose Metal1 lies 0.03 um inside it.

Fix: the shield starts 0.7 um from the outline (layout/couple.py, ring_space), 0.67 um from the ring's Metal1. The bare wiring on RFIN went from 15.95 to 16.07 fF, and the loss bench at tt (every code 0, extracted core) moved by 0.00001 mS with and without the wiring's paths (0.22326 and 0.30396 mS).
