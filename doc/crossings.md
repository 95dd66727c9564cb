# Crossing corners and device mismatch

The tune, ac and loss benches at the four corners of the specification's ranges that the five locked corners leave out, and the mismatch spread of one of each kit device that the filter uses. The bench figures come from ngspice runs of the extracted core, `build/extracted/pirf_own.spice` (written by `make extract` at 01:15 on 2026-12-23 and named by `signoff/pirf.toml`; each run's copy of the core matches it but for comments). The GDS was written again at 01:45 after a change to the block scripts that left every shape and label in place (a shape-by-shape comparison of the two GDS files), and it was not extracted again for these runs. The benches include the board model and the LNA stand-in of `bench/rig.sp`. The mismatch figures come from lone devices, not from the core (section 6). The runs were made on 2026-12-23.

## 1. Runs

The following table lists the runs that made the figures below, with their output folders and run times.

| Run | Command | Output folder | Time |
|---|---|---|---|
| configuration | `build/venv/bin/python3 design/configs.py crossings build/crossings` (first line of `make crossings`) | build/crossings | under 1 s |
| benches | `signoff sim build/crossings/pirf_crossings.toml tune ac loss -j 1 --corner ss_cold_1v32,ff_hot_1v08,ss_pass_bcs,ff_pass_wcs --samples 0 --out build/crossings/benches` (in `make crossings`) | build/crossings/benches | 213 s for the whole target |
| mismatch | `signoff sim build/crossings/pirf_crossings.toml mismatch -j 1 --corner mismatch_tt --samples 30 --out build/crossings/mismatch` (in `make crossings`) | build/crossings/mismatch | 4 to 5 s when run alone |

`make crossings` took 213 s in all, one ngspice run at a time, and exited non-zero because the benches run misses rows (sections 4 and 5); the mismatch run completed after it. The same runs had been made before by hand with `-j 2`: the benches in 109 s and the mismatch run in 5 s, and the mismatch run again in 4 s after the change to its rows below. They gave the same figures to every printed digit, and `make crossings` then wrote over their folders.

Three changes were made for these runs. `design/configs.py` now copies the project's `[[cell]]` entry into the generated configuration; without it `signoff sim` stopped with "pirf has no schematic" before any bench that instantiates the core ran. It also gives the mismatch rows no unit, since sigma over mean is a ratio and the rows had carried the unit of the device's figure (ohm, pF, fF). The `crossings` target of the Makefile now runs the mismatch run even when the benches run exits non-zero, and still exits non-zero itself; before, the known misses of bw_2g0 and offstate_2g0 stopped it before the mismatch run.

## 2. Corners

The following table gives the crossing corners as `design/configs.py` writes them into `build/crossings/pirf_crossings.toml`. Passives not named are typical.

| Corner | MOS | Supply | Temperature | Resistor | Capacitor | HBT |
|---|---|---|---|---|---|---|
| ss_cold_1v32 | ss | 1.32 V | 0 C | typical | typical | typical |
| ff_hot_1v08 | ff | 1.08 V | 85 C | typical | typical | typical |
| ss_pass_bcs | ss | 1.20 V | 27 C | bcs | bcs | wcs |
| ff_pass_wcs | ff | 1.20 V | 27 C | wcs | wcs | bcs |

## 3. Tuning range

The following table gives the tune bench's figures from the benches run (build/crossings/benches), extracted core, against the specification's rows.

| Row | Limit | ss_cold_1v32 | ff_hot_1v08 | ss_pass_bcs | ff_pass_wcs | Result |
|---|---|---|---|---|---|---|
| tune_low (f_low_ghz) | at most 1.0 GHz | 0.9078 GHz | 0.9177 GHz | 0.9186 GHz | 0.8800 GHz | met at all four |
| tune_high (f_high_ghz) | at least 2.0 GHz | 2.0876 GHz | 2.0850 GHz | 2.1005 GHz | 2.0747 GHz | met at all four |
| tune_low_stretch (f_low_ghz), stretch | at most 0.9 GHz | 0.9078 GHz | 0.9177 GHz | 0.9186 GHz | 0.8800 GHz | missed at three, met at ff_pass_wcs; gates nothing |

The least margin of tune_low is 0.081 GHz (ss_pass_bcs) and of tune_high 0.075 GHz (ff_pass_wcs).

## 4. Passband

The following table gives the ac bench's figures at the 1.0, 1.5 and 2.0 GHz table settings from the benches run (build/crossings/benches), extracted core, against the specification's rows. The peak-gain frequencies have no row and are given for reference.

| Row | Limit | ss_cold_1v32 | ff_hot_1v08 | ss_pass_bcs | ff_pass_wcs | Result |
|---|---|---|---|---|---|---|
| bw_1g0 | 150 to 250 MHz | 202.71 MHz | 196.89 MHz | 208.22 MHz | 194.06 MHz | met at all four |
| bw_1g5 | 150 to 250 MHz | 200.12 MHz | 199.97 MHz | 204.26 MHz | 196.76 MHz | met at all four |
| bw_2g0 | 150 to 250 MHz | 252.70 MHz | 257.80 MHz | 256.54 MHz | 253.14 MHz | missed at all four |
| gain_1g0 | at least 5 dB | 9.37 dB | 9.29 dB | 9.11 dB | 9.48 dB | met at all four |
| gain_1g5 | at least 5 dB | 12.92 dB | 12.79 dB | 12.73 dB | 12.97 dB | met at all four |
| gain_2g0 | at least 5 dB | 13.47 dB | 13.26 dB | 13.34 dB | 13.42 dB | met at all four |
| rl_1g0 | at least 10 dB | 21.59 dB | 19.37 dB | 23.16 dB | 18.59 dB | met at all four |
| rl_1g5 | at least 10 dB | 18.42 dB | 18.28 dB | 19.78 dB | 17.31 dB | met at all four |
| rl_2g0 | at least 10 dB | 17.97 dB | 17.01 dB | 17.25 dB | 17.87 dB | met at all four |
| fpk_1g0_ghz, no row | none | 1.0156 GHz | 0.9782 GHz | 1.0174 GHz | 0.9827 GHz | |
| fpk_1g5_ghz, no row | none | 1.5085 GHz | 1.4854 GHz | 1.5136 GHz | 1.4865 GHz | |
| fpk_2g0_ghz, no row | none | 2.0021 GHz | 1.9930 GHz | 2.0123 GHz | 1.9872 GHz | |

bw_2g0 is over its 250 MHz limit by 2.7 to 7.8 MHz at every crossing corner, the worst at ff_hot_1v08. This is the known miss of the extracted core (about 254 MHz at tt). Every other passband row is met; the least margins are 41.78 MHz (bw_1g0, ss_pass_bcs, to the upper limit), 4.11 dB (gain_1g0, ss_pass_bcs) and 7.01 dB (rl_2g0, ff_hot_1v08).

## 5. Off-state loss

The following table gives the loss bench's figure, the conductance at RFIN at 2.0 GHz with every code 0 and VTUNE at 0 V, from the benches run (build/crossings/benches), extracted core, against the project's row.

| Row | Limit | ss_cold_1v32 | ff_hot_1v08 | ss_pass_bcs | ff_pass_wcs | Result |
|---|---|---|---|---|---|---|
| offstate_2g0 (g_off_2g0_ms) | at most 0.08 mS | 0.365 mS | 0.390 mS | 0.374 mS | 0.376 mS | missed at all four |

The loss is 4.6 to 4.9 times the budget, the worst at ff_hot_1v08. This is the known miss of the extracted core (about 0.37 mS at tt).

Each of the three benches also prints the LNA stand-in's current at the operating point, lna_ma, which has no row: 1.9795 mA at ss_cold_1v32, 1.9786 mA at ff_hot_1v08, 1.9782 mA at ss_pass_bcs and 1.9796 mA at ff_pass_wcs, the same in all three benches.

## 6. Mismatch

`bench/mismatch.sp` holds one of each kit device of the filter alone, at the size the filter uses: an rsil piece of resistor branch 0 (w 0.5 um, l 54.2 um), an rhigh piece of the hold resistors and feeds (w 0.5 um, l 7.62 um), a cap_cmim plate of the input block (66.7 um square), a varactor unit `pirf_varunit` at the VTUNE of the 1.0 GHz setting (0.9439 V), and the sg13_lv_nmos switch of resistor branch 0 (w 6.42 um, on, 10 mV across). The resistances come from the operating point and the capacitances from an AC run at 100 MHz. The varactor unit is the schematic's, from `cells/pirf_varbank.sp`; the deck has no instance of the core, so none of these figures comes from the extracted netlist. The run loads the kit's libraries mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch and hbt_typ_mismatch, and dio_tt, with seeds 1 to 30.

The following table gives the mean and the relative sigma (sigma over mean) of each device over the 30 samples of the mismatch run (build/crossings/mismatch).

| Device | Figure | Mean | Sigma | Relative sigma | Range |
|---|---|---|---|---|---|
| rsil, w 0.5 um, l 54.2 um | r_rsil_ohm | 747.45 ohm | 2.32 ohm | 0.311% | 743.665 to 751.895 ohm |
| rhigh, w 0.5 um, l 7.62 um | r_rhigh_ohm | 25 826 ohm | 666 ohm | 2.58% | 24 794 to 27 534 ohm |
| cap_cmim, 66.7 um square | c_cmim_pf | 6.6839 pF | 0.00107 pF | 0.0160% | 6.6822 to 6.6858 pF |
| pirf_varunit, 1.0 GHz setting | c_varunit_ff | 108.64 fF | 0.149 fF | 0.137% | 108.45 to 109.13 fF |
| sg13_lv_nmos switch, on | ron_switch_ohm | 100.63 ohm | 0.97 ohm | 0.963% | 98.70 to 103.17 ohm |

No spread is zero, so the samples vary all five devices: the resistors through the kit's rsil and rhigh mismatch parameters, the cap_cmim plate through its area term, and the varactor unit and the switch through the MOS model's mismatch. The kit's model files scale each spread down with the device's area: cap_cmim draws 1% divided by the square root of its area in square micrometres, which for a 66.7 um plate is 0.015%, as measured; the MOS threshold and mobility terms are divided by the square root of the gate area. What the samples leave fixed is what has no mismatch term: the diode models (dio_tt has no mismatch section), the kit's ntap1 well tie, which is a plain resistor, and, in the extracted core, the elements that `layout/extracted.py` writes as plain R and C: the 1329 wiring capacitors, the well resistances of the 31 varactor units, and the five well-junction capacitors with their substrate branches.

bw_sigma_1g0 came out at 0.089 MHz on the schematic in the whole sign-off run of 2026-12-22, 0.045% of its 200 MHz bandwidth, against a review estimate of about 1 MHz, 0.5%. The figures above show why the bandwidth moves so little: the devices that set it at the 1.0 GHz setting move by tenths of a percent or less (cap_cmim 0.016%, a varactor unit 0.14%, an rsil piece 0.31%). The switch moves by 0.96%, but its 100 ohm is about 3% of branch 0, which holds 2990 ohm of rsil in four pieces besides the switch (`cells/pirf_rbank.sp`), so it moves that branch by about 0.03%. The largest spread, rhigh at 2.6%, is in the hold resistors and the gate and tuning feeds, of about 26 kohm a piece, not in the resistor bank. Each device is also drawn independently for every instance (28 rsil pieces, 31 varactor units and 5 cap_cmim plates in the extracted core), so their spreads partly cancel. A sigma of 0.5% in the bandwidth would need the devices that set it to move by more than any of them moves alone. This is an inference from the device figures; no run of the bandwidth's sensitivity to each device was made, and this record does not have the assumptions behind the review's estimate.
