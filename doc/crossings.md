# Crossing corners, substrate sweep and device mismatch

The tune, ac and loss benches at the four corners of the specification's ranges that the five locked corners leave out, a sweep of the substrate paths and n-well resistance of the extracted core, and the mismatch spread of one of each kit device that the filter uses. The runs are of the redrawn varactor bank, with units of eight 1.0 um fingers (29.6 ohm of series resistance), switch rows of thirteen 2.3 um fingers and substrate tap strips 10 um or more from the n-wells and beyond each switch's hold resistor, and with the settings table `design/table.sp` rebuilt from that core. The bench figures come from ngspice runs of the extracted core, `build/extracted/pirf_own.spice`, which `make extract` wrote at 09:42 on 2026-12-23 and `signoff/pirf.toml` names, or of the sweep's variants of it (section 6). Each run's copy of its core matches the file it was written from but for comments. The benches include the board model and the LNA stand-in of `bench/rig.sp`. The mismatch figures come from lone devices, not from the core (section 7). The runs were made on 2026-12-23.

## 1. Runs

The commands are those of the Makefile's `crossings` target, run one by one without its `make extract` dependency and with `build/venv/bin` first on the PATH, together with the two runs of the estimate that the sweep is compared with. The whole group ran on one core, one run at a time, beside the stress and harmonic runs. The following table lists each run, its output folder and its wall time. For the sweep, DIR stands for the point's folder `build/crossings/substrate/POINT`, and the times are given for each point.

| Run | Command | Output folder | Time |
|---|---|---|---|
| configuration | `python3 design/configs.py crossings build/crossings` | build/crossings | 1 s |
| sweep configurations | `python3 design/configs.py substrate build/crossings/substrate` | build/crossings/substrate | 3 s |
| sweep, tt and ff_cold | `signoff sim DIR/pirf_POINT.toml tune ac -j 1 --corner tt,ff_cold --samples 0 --out DIR/runs` | DIR/runs | 98 to 113 s |
| sweep, ss_hot and ff_hot_cmax | `signoff sim DIR/pirf_POINT.toml tune -j 1 --corner ss_hot,ff_hot_cmax --samples 0 --out DIR/hot` | DIR/hot | 46 to 58 s |
| estimate, tt and ff_cold | `signoff sim signoff/pirf.toml tune ac -j 1 --corner tt,ff_cold --samples 0 --out build/crossings/estimate` | build/crossings/estimate | 103 s |
| estimate, ss_hot and ff_hot_cmax | `signoff sim signoff/pirf.toml tune -j 1 --corner ss_hot,ff_hot_cmax --samples 0 --out build/crossings/estimate_hot` | build/crossings/estimate_hot | 50 s |
| benches | `signoff sim build/crossings/pirf_crossings.toml tune ac loss -j 1 --corner ss_cold_1v32,ff_hot_1v08,ss_pass_bcs,ff_pass_wcs --samples 0 --out build/crossings/benches` | build/crossings/benches | 207 s |
| mismatch | `signoff sim build/crossings/pirf_crossings.toml mismatch -j 1 --corner mismatch_tt --samples 30 --out build/crossings/mismatch` | build/crossings/mismatch | 7 s |

The following table gives the time of each sweep point's two runs.

| Point | tt and ff_cold | ss_hot and ff_hot_cmax |
|---|---|---|
| substrate_half | 104 s | 53 s |
| substrate_double | 113 s | 56 s |
| substrate_worst | 98 s | 46 s |
| nwell_half | 107 s | 58 s |
| nwell_double | 109 s | 52 s |

The group took 1167 s in all. Both runs of substrate_worst exited non-zero because rows were missed (section 6). The benches run exited non-zero because offstate_2g0 and the stretch row tune_low_stretch were missed (sections 3 and 5). Every other run exited 0, and no run stopped or lost a row.

## 2. Corners

The following table gives the crossing corners as `design/configs.py` writes them into `build/crossings/pirf_crossings.toml`. Passives not named are typical.

| Corner | MOS | Supply | Temperature | Resistor | Capacitor | HBT |
|---|---|---|---|---|---|---|
| ss_cold_1v32 | ss | 1.32 V | 0 C  | typical | typical | typical |
| ff_hot_1v08  | ff | 1.08 V | 85 C | typical | typical | typical |
| ss_pass_bcs  | ss | 1.20 V | 27 C | bcs     | bcs     | wcs     |
| ff_pass_wcs  | ff | 1.20 V | 27 C | wcs     | wcs     | bcs     |

## 3. Tuning range

The following table gives the tune bench's figures from the benches run (build/crossings/benches), extracted core, against the specification's rows.

| Row | Limit | ss_cold_1v32 | ff_hot_1v08 | ss_pass_bcs | ff_pass_wcs | Result |
|---|---|---|---|---|---|---|
| tune_low (f_low_ghz) | at most 1.0 GHz | 0.9156 GHz | 0.9267 GHz | 0.9264 GHz | 0.8869 GHz | met at all four |
| tune_high (f_high_ghz) | at least 2.0 GHz | 2.1092 GHz | 2.1007 GHz | 2.1231 GHz | 2.0884 GHz | met at all four |
| tune_low_stretch (f_low_ghz), stretch | at most 0.9 GHz | 0.9156 GHz | 0.9267 GHz | 0.9264 GHz | 0.8869 GHz | missed at three, met at ff_pass_wcs, gates nothing |

The least margin of tune_low is 0.073 GHz (ff_hot_1v08) and of tune_high 0.088 GHz (ff_pass_wcs).

## 4. Passband

The following table gives the ac bench's figures at the 1.0, 1.5 and 2.0 GHz table settings from the benches run (build/crossings/benches), extracted core, against the specification's rows. The peak-gain frequencies have no row and are given for reference.

| Row | Limit | ss_cold_1v32 | ff_hot_1v08 | ss_pass_bcs | ff_pass_wcs | Result |
|---|---|---|---|---|---|---|
| bw_1g0 | 150 to 250 MHz | 202.25 MHz | 197.18 MHz | 206.90 MHz | 194.79 MHz | met at all four |
| bw_1g5 | 150 to 250 MHz | 201.51 MHz | 199.11 MHz | 205.29 MHz | 196.91 MHz | met at all four |
| bw_2g0 | 150 to 250 MHz | 225.00 MHz | 228.60 MHz | 228.27 MHz | 224.24 MHz | met at all four |
| gain_1g0 | at least 5 dB | 9.40 dB | 9.28 dB | 9.18 dB | 9.45 dB | met at all four |
| gain_1g5 | at least 5 dB | 12.86 dB | 12.81 dB | 12.69 dB | 12.95 dB | met at all four |
| gain_2g0 | at least 5 dB | 14.39 dB | 14.19 dB | 14.27 dB | 14.35 dB | met at all four |
| rl_1g0 | at least 10 dB | 20.99 dB | 19.19 dB | 22.21 dB | 18.57 dB | met at all four |
| rl_1g5 | at least 10 dB | 18.96 dB | 18.10 dB | 20.23 dB | 17.43 dB | met at all four |
| rl_2g0 | at least 10 dB | 23.86 dB | 23.36 dB | 23.51 dB | 23.85 dB | met at all four |
| fpk_1g0_ghz, no row | none | 1.0163 GHz | 0.9773 GHz | 1.0179 GHz | 0.9822 GHz | |
| fpk_1g5_ghz, no row | none | 1.5096 GHz | 1.4830 GHz | 1.5146 GHz | 1.4855 GHz | |
| fpk_2g0_ghz, no row | none | 2.0052 GHz | 1.9908 GHz | 2.0162 GHz | 1.9831 GHz | |

Every passband row is met at every crossing corner. bw_2g0, which the old core missed at every crossing corner, now lies 21.4 MHz or more under its 250 MHz limit. The least margins are 21.40 MHz (bw_2g0, ff_hot_1v08, to the upper limit), 4.18 dB (gain_1g0, ss_pass_bcs) and 7.43 dB (rl_1g5, ff_pass_wcs).

## 5. Off-state loss

The following table gives the loss bench's figure, the conductance at RFIN at 2.0 GHz with every code 0 and VTUNE at 0 V, from the benches run (build/crossings/benches), extracted core, against the project's row.

| Row | Limit | ss_cold_1v32 | ff_hot_1v08 | ss_pass_bcs | ff_pass_wcs | Result |
|---|---|---|---|---|---|---|
| offstate_2g0 (g_off_2g0_ms) | at most 0.08 mS | 0.236 mS | 0.257 mS | 0.247 mS | 0.241 mS | missed at all four |

The loss is 3.0 to 3.2 times the budget, the worst at ff_hot_1v08. This is the known miss of the extracted core, which `doc/failures.md` (section 24) splits by item and leaves in signoff/pending as out of reach.

Each of the three benches also prints the LNA stand-in's current at the operating point, lna_ma, which has no row. It is 1.9795 mA at ss_cold_1v32, 1.9786 mA at ff_hot_1v08, 1.9782 mA at ss_pass_bcs and 1.9796 mA at ff_pass_wcs, the same in all three benches.

## 6. Substrate sweep

In the extracted core every junction on an Xk node, the n-well of each varactor branch and the drain of its switch, reaches VSS through a substrate network that `layout/extracted.py` solves from the drawn footprints and tap strips. The epitaxial layer is solved as a sheet on a 0.5 um grid with the strips held at VSS, and a spreading path down into the substrate is added in parallel. Each path carries its dielectric capacitance beside it, and the couplings between wells and switches are kept. This is the estimate. With the other nodes at VSS it gives each well 7.6 to 14.4 kohm and each switch drain 3.7 to 14.3 kohm. The well junctions themselves are linear capacitors from the well's drawn area and edge.

The kit gives neither the substrate's behaviour under these footprints nor the n-well's sheet resistance and temperature coefficient, so `design/configs.py` writes one core and one configuration for each of five sweep points, each from Magic's netlist and the drawn records. The following table defines them.

| Point | Change from the estimate |
|---|---|
| substrate_half | every substrate resistor at half the estimate (its capacitance doubled), wells and switch drains together |
| substrate_double | every substrate resistor at twice the estimate (its capacitance halved), wells and switch drains together |
| substrate_worst | each junction to VSS alone through 1/(w Cj) at 2 GHz, the resistance of most loss, 1.37 to 8.26 kohm for the wells and 0.64 to 10.3 kohm for the switch drains |
| nwell_half | n-well sheet resistance at half its assumed 1 kohm/sq, with +3000 ppm/K |
| nwell_double | n-well sheet resistance at twice its assumed 1 kohm/sq, with +3000 ppm/K |

The n-well points scale the well's share of each unit's 29.6 ohm (28.7 ohm) and give that share the temperature coefficient. They keep the substrate at the estimate. Every point runs with the settings table of the estimate, which was not rebuilt for it.

The following table gives the figures of the estimate runs (build/crossings/estimate and build/crossings/estimate_hot) and of the sweep runs (DIR/runs and DIR/hot), extracted core. bw is in MHz, rl in dB and f_high (tune.f_high_ghz) in GHz.

| Point | bw_2g0 tt | bw_2g0 ff_cold | bw_1g0 tt | bw_1g0 ff_cold | rl_2g0 tt | rl_2g0 ff_cold | f_high tt | f_high ff_cold | f_high ss_hot | f_high ff_hot_cmax |
|---|---|---|---|---|---|---|---|---|---|---|
| estimate         | 225.85 | 227.34 | 199.86 | 206.78 | 23.75 | 23.61 | 2.1062 | 2.1197 | 2.0912 | 2.0937 |
| substrate_half   | 238.47 | 240.01 | 199.86 | 206.78 | 21.24 | 20.88 | 2.0967 | 2.1102 | 2.0819 | 2.0842 |
| substrate_double | 217.10 | 218.53 | 199.86 | 206.78 | 22.92 | 23.28 | 2.1108 | 2.1245 | 2.0958 | 2.0985 |
| substrate_worst  | 298.98 | 300.02 | 199.86 | 206.77 | 12.26 | 12.17 | 2.0569 | 2.0694 | 2.0431 | 2.0435 |
| nwell_half       | 224.03 | 225.37 | 193.27 | 199.65 | 23.94 | 23.92 | 2.1062 | 2.1198 | 2.0912 | 2.0937 |
| nwell_double     | 229.50 | 230.40 | 213.07 | 217.86 | 23.07 | 22.96 | 2.1061 | 2.1197 | 2.0911 | 2.0936 |

The following table gives the result of each limit at each point. bw (150 to 250 MHz) and rl (10 dB or more) are judged at tt and ff_cold, f_high (2.0 GHz or more, tune_high) at all four corners, and tune_high_wiring (2.075 GHz or more) at ss_hot and ff_hot_cmax alone.

| Point | bw_2g0 | bw_1g0 | rl_2g0 | tune_high | tune_high_wiring | Least margin of tune_high_wiring |
|---|---|---|---|---|---|---|
| estimate         | met    | met | met | met | met    | 16.2 MHz (ss_hot) |
| substrate_half   | met    | met | met | met | met    | 6.9 MHz (ss_hot) |
| substrate_double | met    | met | met | met | met    | 20.8 MHz (ss_hot) |
| substrate_worst  | missed at both | met | met | met | missed at both | 31.95 MHz short (ss_hot) |
| nwell_half       | met    | met | met | met | met    | 16.2 MHz (ss_hot) |
| nwell_double     | met    | met | met | met | met    | 16.1 MHz (ss_hot) |

The worst bw_2g0 is 300.02 MHz, at substrate_worst and ff_cold, 50 MHz over the limit. That point is a bound rather than an estimate, since it puts every junction at its own resistance of most loss at once and drops the couplings. Within half and twice the estimate, bw_2g0 runs from 217.10 to 240.01 MHz and stays 9.99 MHz or more under its limit, and tune_high_wiring at ss_hot keeps 6.9 MHz at half the estimate, its least. bw_1g0 does not move with the substrate, because every varactor switch is on at the 1.0 GHz setting and holds its Xk node at ground. It moves with the n-well sheet, by -6.6 and +13.2 MHz at tt for half and twice, and stays inside its limits. signoff also printed tune_high_wiring at tt and ff_cold, because `--corner` replaces the row's own corners. Those figures are not the row's and are left out of the results above, although they make the substrate_worst run at tt and ff_cold report that row as missed.

## 7. Mismatch

`bench/mismatch.sp` holds one of each kit device of the filter alone, at the size the filter uses: an rsil piece of resistor branch 0 (w 0.5 um, l 54.2 um), an rhigh piece of the hold resistors and feeds (w 0.5 um, l 7.62 um), a cap_cmim plate of the input block (66.7 um square), a varactor unit `pirf_varunit` of eight 1.0 um fingers at the VTUNE of the 1.0 GHz setting (0.9517 V in the rebuilt table), and the sg13_lv_nmos switch of resistor branch 0 (w 6.42 um, on, 10 mV across). The resistances come from the operating point and the capacitances from an AC run at 100 MHz. The varactor unit is the schematic's, from `cells/pirf_varbank.sp`. The deck has no instance of the core, so none of these figures comes from the extracted netlist. The run loads the kit's libraries mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch and hbt_typ_mismatch, and dio_tt, with seeds 1 to 30.

The following table gives the mean and the relative sigma (sigma over mean) of each device over the 30 samples of the mismatch run (build/crossings/mismatch).

| Device | Figure | Mean | Sigma | Relative sigma | Range |
|---|---|---|---|---|---|
| rsil, w 0.5 um, l 54.2 um | r_rsil_ohm | 747.45 ohm | 2.32 ohm | 0.311% | 743.665 to 751.895 ohm |
| rhigh, w 0.5 um, l 7.62 um | r_rhigh_ohm | 25 826 ohm | 666 ohm | 2.58% | 24 794 to 27 534 ohm |
| cap_cmim, 66.7 um square | c_cmim_pf | 6.6839 pF | 0.00107 pF | 0.0160% | 6.6822 to 6.6858 pF |
| pirf_varunit, 1.0 GHz setting | c_varunit_ff | 110.24 fF | 0.151 fF | 0.137% | 110.05 to 110.73 fF |
| sg13_lv_nmos switch, on | ron_switch_ohm | 100.63 ohm | 0.97 ohm | 0.963% | 98.70 to 103.17 ohm |

The resistors, the plate and the switch are not changed by the redraw, and with the same seeds they give the figures of the old runs. The varactor unit is the redrawn one.

No spread is zero, so the samples vary all five devices. The resistors vary through the kit's rsil and rhigh mismatch parameters, the cap_cmim plate through its area term, and the varactor unit and the switch through the MOS model's mismatch. The kit's model files scale each spread down with the device's area. cap_cmim draws 1% divided by the square root of its area in square micrometres, which for a 66.7 um plate is 0.015%, as measured, and the MOS threshold and mobility terms are divided by the square root of the gate area. The samples leave fixed what has no mismatch term. That is the diode models (dio_tt has no mismatch section), the kit's ntap1 well tie, which is a plain resistor, and, in the extracted core, the elements that `layout/extracted.py` writes as plain R and C. These are the 1331 wiring capacitors, the well resistances of the 31 varactor units, the five well-junction capacitors and the 68 resistors of the substrate network with their capacitors.

The devices that set the bandwidth at the 1.0 GHz setting move by tenths of a percent or less (cap_cmim 0.016%, a varactor unit 0.14%, an rsil piece 0.31%). The switch moves by 0.96%, but its 100 ohm is about 3% of branch 0, which holds 2990 ohm of rsil in four pieces besides the switch (`cells/pirf_rbank.sp`), so it moves that branch by about 0.03%. The largest spread, rhigh at 2.6%, is in the hold resistors and the gate and tuning feeds, of about 26 kohm a piece, not in the resistor bank. Each device is also drawn independently for every instance (28 rsil pieces, 31 varactor units and 5 cap_cmim plates in the extracted core), so their spreads partly cancel. A bandwidth sigma near 0.5% would need the devices that set it to move by more than any of them moves alone. This is an inference from the device figures. No run of the bandwidth's spread was made on the redrawn bank, neither in the core nor on the schematic.

## 8. Not run

The crossing corners were run with the estimate's substrate alone, and the sweep points at tt, ff_cold, ss_hot and ff_hot_cmax alone. The loss bench and the offstate_2g0 row were not run at any sweep point, nor the ac bench at ss_hot and ff_hot_cmax. The settings table was not rebuilt for any sweep point. No sweep combined a substrate point with an n-well point, and the substrate of the wells was not swept apart from that of the switch drains. No sampled run of the core was made.
