# PIRF tunable roofing filters, datasheet

PIRF is a passive roofing filter for the receive input of a multiband LTE transceiver on IHP SG13G2. It tunes from 1.0 to 2.0 GHz in 31 settings, holds its -3 dB bandwidth near 200 MHz, and keeps large out-of-band signals away from the LNA gate behind it. Only passive devices and switches sit in the signal path. The filter has no feedback amplifier and no self-biased block, so no stability or start-up figure applies to it. Sections 1 to 8 give the single-band product PIRF. PIRF2, two copies of the same drawn core on two coil pairs for 0.70 to 2.70 GHz, is given in section 9, and the selectivity of both in section 10.

## 1. Description

A 50 ohm source drives an off-chip 22 nH series coil into the RFIN pad, where an off-chip 10 nH shunt coil, the on-chip resistor bank and, behind a 20 pF DC block, the varactor bank form the tank. A 2 pF block takes the tank voltage to the LNA gate. The series coil steps the source up roughly as frequency squared, which holds match and bandwidth to first order, and the resistor bank trims the tank's loss at each setting.

```
 50R   22nH        RFIN          Cout 2p
 src --^^^^--+------o-------+------||--------------------o LNA (gate)
             |      |       |
           10nH   rbank     +--||-- TANK --+-- varbank (5x PMOS var + sw) -- VSS
             |  (5x sw+rsil)  Cin 20p      |
            VSS     |                      +-- rhigh feed -- o VTUNE
                   VSS
 R[4:0] V[4:0] --> drive (10 static CMOS buffers) --rhigh--> switch gates
```

The input block's plates lie over a grounded Metal1 shield, so their bottom-plate capacitance is lossless. Over bare substrate the kit's cap_rfcmim model gives the three plates 0.243 mS of loss at 2 GHz (an AC block run of the schematic plates at tt, made for the first cut), which no resistor code could take back at the 2.0 GHz setting. The blocks are listed in the following table.

| Block | Contents |
|---|---|
| pirf_rbank | five rsil branches, R = 3.09 kohm and a = 1.18 with their switches, sg13_lv NMOS on RFIN |
| pirf_varbank | five binary branches of a PMOS varactor unit (eight 1.0 um fingers, L = 1.55 um), each node Xk switched to VSS by an sg13_lv NMOS of thirteen-finger rows and held there by 100 kohm of rhigh |
| pirf_couple | 20 pF input block (three cap_cmim plates over a grounded shield), 2 pF cap_rfcmim output block, 67 kohm rhigh tuning feed |
| pirf_drive | ten two-inverter buffers with 200 kohm rhigh gate feeds and 4.8 pF of VDD decoupling |

## 2. Pins

The pins are listed in the following table.

| Pin | Type | Function |
|---|---|---|
| RFIN | analog | junction of both off-chip coils, 0 V DC |
| LNA | analog | to the LNA gate, DC isolated by the 2 pF block |
| VTUNE | analog | tuning voltage, 0 V to the lower of 1.2 V and VDD, no DC current |
| R0..R4 | digital | resistor code, 1 turns a branch on, R4 the largest resistor |
| V0..V4 | digital | varactor code, 1 turns a branch on, V4 the largest branch |
| VDD, VSS | supply | 1.08 to 1.32 V, 0 to 85 C |

## 3. Operation

A setting is a varactor code, a VTUNE voltage and a resistor code. The 31 settings are spaced 33.3 MHz apart from 1.0 to 2.0 GHz. They come from one table made at the typical corner by `design/table.py` from block runs of the extracted core and committed as `design/table.sp`, and no corner has its own table. A retune settles through the tuning feed in about 11 us to 1 mV, because TANK charges through 67 kohm into the input block and the bank. Static current is leakage alone, since no resistor carries DC.

The following table gives every setting with the model's figures at the typical corner (tt, 1.2 V, 27 C). It is printed by `doc/plot_model.py` from the model runs of the five corners made on 2026-12-23 with the commands of `make model` (build/model) on the drawn core at commit 9c8e669 (switch strip at 19.5 um, extended shield; section 4 gives its one difference from this release). The runs use the extracted core for the drawn core's own loads (section 5). NF is the noise figure from the network's loss, and IIP3 and P1dB come from the varactors' C(V) polynomial alone.

| Setting | f0 (GHz) | V4..V0 | VTUNE (V) | R4..R0 | Peak (GHz) | BW (MHz) | Gain (dB) | RL (dB) | NF (dB) | IIP3 (dBm) | P1dB (dBm) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| s00 | 1.0000 | 11111 | 0.9501 | 11010 | 1.0010 | 199.9 | 9.36 | 20.2 | 2.86 | -3.9 | -5.5 |
| s01 | 1.0333 | 11111 | 0.9058 | 00011 | 1.0344 | 199.9 | 9.65 | 20.0 | 2.84 | -4.8 | -6.5 |
| s02 | 1.0667 | 11111 | 0.8655 | 00101 | 1.0675 | 200.2 | 9.91 | 20.0 | 2.83 | -4.8 | -6.5 |
| s03 | 1.1000 | 11111 | 0.8292 | 10001 | 1.1006 | 199.2 | 10.22 | 19.4 | 2.79 | -3.4 | -5.3 |
| s04 | 1.1333 | 11111 | 0.7958 | 01010 | 1.1345 | 200.2 | 10.44 | 19.6 | 2.79 | 0.8 | -3.3 |
| s05 | 1.1667 | 11111 | 0.7623 | 01100 | 1.1682 | 199.9 | 10.70 | 19.4 | 2.77 | 0.9 | -5.6 |
| s06 | 1.2000 | 11111 | 0.7286 | 10100 | 1.2010 | 200.3 | 10.93 | 19.4 | 2.77 | -4.0 | -7.9 |
| s07 | 1.2333 | 11111 | 0.6934 | 11000 | 1.2344 | 200.2 | 11.17 | 19.2 | 2.75 | -5.6 | -8.8 |
| s08 | 1.2667 | 11111 | 0.6608 | 00001 | 1.2667 | 197.9 | 11.49 | 18.4 | 2.69 | -6.9 | -9.8 |
| s09 | 1.3000 | 11111 | 0.6167 | 00001 | 1.2998 | 199.7 | 11.64 | 18.9 | 2.72 | -6.6 | -9.3 |
| s10 | 1.3333 | 11111 | 0.5643 | 00010 | 1.3332 | 197.7 | 11.94 | 18.1 | 2.66 | -5.9 | -8.5 |
| s11 | 1.3667 | 11111 | 0.4997 | 00010 | 1.3675 | 199.5 | 12.08 | 18.6 | 2.69 | -4.6 | -7.1 |
| s12 | 1.4000 | 11111 | 0.4202 | 00010 | 1.4004 | 201.3 | 12.21 | 19.2 | 2.72 | -3.0 | -5.5 |
| s13 | 1.4333 | 11111 | 0.3175 | 00100 | 1.4341 | 199.5 | 12.49 | 18.5 | 2.67 | -1.7 | -4.1 |
| s14 | 1.4667 | 11111 | 0.1819 | 01000 | 1.4676 | 198.3 | 12.75 | 17.9 | 2.63 | -0.5 | -2.8 |
| s15 | 1.5000 | 11110 | 0.0532 | 10000 | 1.5019 | 199.3 | 12.91 | 18.1 | 2.64 | 0.0 | -2.2 |
| s16 | 1.5333 | 11011 | 0.0663 | 10000 | 1.5359 | 203.1 | 12.94 | 19.3 | 2.72 | 0.1 | -2.1 |
| s17 | 1.5667 | 11001 | 0.0092 | 10000 | 1.5697 | 207.4 | 12.95 | 20.7 | 2.80 | 0.1 | -2.1 |
| s18 | 1.6000 | 10111 | 0.0399 | 00000 | 1.6010 | 187.4 | 13.99 | 14.4 | 2.34 | -1.2 | -3.4 |
| s19 | 1.6333 | 10011 | 0.1912 | 00000 | 1.6348 | 192.9 | 13.93 | 15.9 | 2.46 | -1.7 | -3.9 |
| s20 | 1.6667 | 01111 | 0.3589 | 00000 | 1.6661 | 196.1 | 13.95 | 16.7 | 2.53 | -3.5 | -5.7 |
| s21 | 1.7000 | 01111 | 0.2190 | 00000 | 1.6996 | 196.5 | 14.10 | 16.8 | 2.53 | -1.8 | -3.9 |
| s22 | 1.7333 | 01111 | 0.0096 | 00000 | 1.7331 | 197.1 | 14.25 | 17.0 | 2.53 | -0.8 | -2.9 |
| s23 | 1.7667 | 01101 | 0.0243 | 00000 | 1.7681 | 201.4 | 14.24 | 18.3 | 2.62 | -0.4 | -2.5 |
| s24 | 1.8000 | 01011 | 0.0782 | 00000 | 1.8018 | 204.4 | 14.27 | 19.2 | 2.68 | 0.0 | -2.1 |
| s25 | 1.8333 | 01001 | 0.1487 | 00000 | 1.8357 | 209.4 | 14.23 | 20.8 | 2.78 | 0.1 | -1.9 |
| s26 | 1.8667 | 00111 | 0.2699 | 00000 | 1.8663 | 210.9 | 14.31 | 21.3 | 2.80 | -0.7 | -2.8 |
| s27 | 1.9000 | 00111 | 0.0108 | 00000 | 1.8999 | 211.1 | 14.46 | 21.3 | 2.80 | 1.1 | -0.9 |
| s28 | 1.9333 | 00101 | 0.1585 | 00000 | 1.9352 | 216.8 | 14.39 | 22.9 | 2.91 | 1.7 | -0.4 |
| s29 | 1.9667 | 00100 | 0.0962 | 00000 | 1.9687 | 220.6 | 14.39 | 23.7 | 2.97 | 3.0 | 1.0 |
| s30 | 2.0000 | 00011 | 0.0735 | 00000 | 2.0003 | 220.9 | 14.52 | 23.7 | 2.97 | 4.0 | 2.0 |

From s18 upwards no resistor branch is on, so the bandwidth grows with the filter's own loss and is not trimmed. The jumps of VTUNE and code at s16 and s18 come from the table search, which keeps the varactor code with the most resistor trim at each setting.

## 4. Electrical characteristics

The following table gives every row of the specification and of the project with its limit and its worst figure over the five corners (tt, ss_hot, ff_cold, ss_cold_cmin, ff_hot_cmax). Transistor figures come from `signoff run signoff/pirf.toml` in `.ci/run` on a clean clone on 2026-12-25 at commit 7132d27 (README, section 5), every bench on the extracted core. Model figures come from the model bench at the five corners, run on 2026-12-23 with the command of `make model` (build/model) on the core at commit 9c8e669, whose only difference from this release is the Metal1 shield beside the output block's ring, 0.2 um nearer the ring (0.02 fF more wiring at RFIN, `make extract`): the bandwidth, gain and return loss of rows s00, s15 and s30, and the model rows as the sign-off run gave them. Where both can give a figure, both are shown.

| Row | Limit | Worst, extracted core | Corner | Model | Met |
|---|---|---|---|---|---|
| tune_low | 1 GHz or less | 0.958701 GHz | ss_cold_cmin |  | yes |
| tune_high | 2 GHz or more | 2.08144 GHz | ss_hot |  | yes |
| bw_1g0 | 150 to 250 MHz | 196.24 to 206.6 MHz | ff_cold | 196.4 to 206.8 MHz | yes |
| bw_1g5 | 150 to 250 MHz | 198.69 to 203.52 MHz | ff_cold | 198.0 to 203.0 MHz | yes |
| bw_2g0 | 150 to 250 MHz | 222.14 to 224.79 MHz | ff_hot_cmax | 220.7 to 223.5 MHz | yes |
| gain_1g0 | 5 dB or more | 9.0722 dB | ff_cold | 9.07 dB | yes |
| gain_1g5 | 5 dB or more | 12.6997 dB | ff_cold | 12.73 dB | yes |
| gain_2g0 | 5 dB or more | 14.3725 dB | ff_hot_cmax | 14.42 dB | yes |
| rl_1g0 | 10 dB or more | 18.7494 dB | ss_hot | 18.8 dB | yes |
| rl_1g5 | 10 dB or more | 17.8395 dB | ss_hot | 17.7 dB | yes |
| rl_2g0 | 10 dB or more | 23.7041 dB | ss_cold_cmin | 23.6 dB | yes |
| p1db_1g0 | -12 dBm or more | -4.465 dBm | ss_cold_cmin |  | yes |
| bw_sigma_1g0 | 12 MHz or less | 0.07346 MHz | tt |  | yes |
| idd_static | 2 uA or less | 0.0305582 uA | tt |  | yes |
| main_tt | 10 dB or more | 15.466 dB | tt |  | yes |
| main | 10 dB or more | 15.066 dB | ff_hot_cmax |  | yes |
| model_bw_1g0 | 10 % or less |  |  | 0.12% | yes |
| offstate_2g0 | 0.08 mS or less | 0.248891 mS | ff_hot_cmax |  | no |
| tune_high_wiring | 2.075 GHz or more | 2.08144 GHz | ss_hot |  | yes |
| model_bw | 10 % or less |  |  | 0.67% | yes |
| model_fit | 5 % or less |  |  | 0.23% | yes |
| tune_low_stretch | 0.9 GHz or less | 0.958701 GHz | ss_cold_cmin | | no (stretch) |
| p1db_1g0_stretch | -6 dBm or more | -4.465 dBm | ss_cold_cmin | | yes (stretch) |

bw_sigma_1g0 and idd_static are judged at tt, as the specification sets them, and main_tt at tt alone. The model's figures for bw_1g0, bw_1g5 and bw_2g0 are the bandwidth of rows s00, s15 and s30 at the five corners. Sign-off lists the model bench's netlist as schematic, because three of the four cells that it names (pirf_rbank, pirf_varbank, pirf_couple) are run from their schematics. Its transistor figure, the whole filter's AC at the 1.0 GHz setting, runs on the extracted core.

The model's figures over all 31 settings and five corners are summarised in the following table (`doc/plot_model.py`, same model runs).

| Figure | Lowest | Highest | Unit |
|---|---|---|---|
| bandwidth | 187.11 (ff_cold, s18) | 223.46 (ff_hot_cmax, s30) | MHz |
| return loss | 14.33 (ff_cold, s18) | 23.94 (ff_hot_cmax, s30) | dB |
| gain | 9.07 (ff_cold, s00) | 14.52 (tt, s30) | dB |
| noise figure | 2.17 (ff_cold, s18) | 3.45 (ff_hot_cmax, s29) | dB |
| IIP3 | -7.04 (ss_cold_cmin, s08) | 4.97 (ss_hot, s06) | dBm |
| P1dB | -9.76 (ss_cold_cmin, s08) | 2.34 (ss_cold_cmin, s30) | dBm |
| centre error | -4.61 (ff_hot_cmax, s06) | 3.13 (ss_cold_cmin, s04) | % |

In the model no setting exceeds 250 MHz of bandwidth at any corner; the widest is s30 at ff_hot_cmax (223.5 MHz).

### 4.1 Large signal

Input compression has two sources. The MOS varactors' C(V) detunes the tank, and at the upper settings the n+ junctions on RFIN and the off switches conduct on the negative peaks, because RFIN sits at 0 V DC. The model holds the first alone. The following table gives P1dB at tt for the three table settings, from the transistor runs recorded in doc/stress.md (extracted core) and from the model.

| Setting | Extracted core | Model, varactors alone |
|---|---|---|
| 1.0 GHz | -2.54 dBm | -5.5 dBm |
| 1.5 GHz | -9.55 dBm | -2.3 dBm |
| 2.0 GHz | withdrawn | +1.4 dBm |

The extracted core's figure at 2.0 GHz is withdrawn. The p1db deck takes a largest time step of 20 ps, 25 points per cycle of the 2.0 GHz tone, which is too coarse: the run reads the small-signal gain low and finds the 1 dB point late. With a finer step the 2.0 GHz setting compresses below -6 dBm (runs not kept in the project). At 1.5 and 2.0 GHz the junctions set the compression, which the model does not hold. The model's P1dB is a third-order estimate from the C(V) polynomial, which is fitted over VTUNE +/- 0.2 V, while the linear tank swing at its 1 dB point is 0.37 to 2.1 V over the settings and corners (0.44 V at 1.0 GHz, tt, `settings.csv`). Every model P1dB therefore lies outside its own fit and is an indication only. A harmonic balance of the same cubic, made in the model's review and not kept in the project, gave -7.1 dBm at 1.0 GHz against the estimate's -5.3 dBm for the bank of that time (-5.5 dBm now). The transistor figures are the ones that count, and p1db_1g0 is judged on them. Note that the two do not describe the same state. The model takes TANK's bias as restored by the tuning feed, while the p1db bench runs each level for 17 ns, far shorter than the feed's 1.6 us, so TANK keeps the charge offset of the ring-up. That offset adds -(4/3) k2^2 / C_low to the model's k3'. This was confirmed once in a single-tone ngspice run of the small tank of `tests/test_distortion.py`, made while that test was written and not kept in it.

IIP3 is given by the model alone, for two tones 1 to some tens of MHz apart at the setting's centre. Its closed forms for the intercept, with the second-order terms that return through TANK at the sum and difference frequencies, and for the second harmonic are checked against ngspice transients of a small tank with a polynomial charge in `tests/test_distortion.py`, within 0.06 dB. Its lowest figure is -7.0 dBm (s08, ss_cold_cmin). In the model's review, two-tone transients of a schematic stand-in of the core gave -3.66 and -3.94 dBm at the 1.0 GHz setting and +4.9 and +4.8 dBm at 2.0 GHz, against the model's -3.87 and +4.23 dBm on the same stand-in (tt, runs not kept in the project). Near s05 and s06 the varactors' second- and third-order terms cancel, so the model's IIP3 peaks there.

### 4.2 Second harmonic of an octave-below blocker

A blocker at half the wanted frequency puts its second harmonic on the wanted channel. The following table gives it at the 1.5 GHz setting for a 0.75 GHz blocker, as the level of a 1.5 GHz input tone that would give the same LNA gate voltage.

| Blocker | Extracted core, tt | Model, varactors alone, tt |
|---|---|---|
| -15 dBm | -63.5 dBm | -67.1 dBm |
| 0 dBm | -34.3 dBm | -37.1 dBm |

The transistor figures come from `make harmonic` (doc/harmonic.md), run outside CI at tt alone. At 0 dBm the harmonic lies 4.3 dB under a -30 dBm wanted tone, and at the -15 dBm blocking level of the main bench it lies 34 dB under. The model, which holds the varactors' second-order charge alone, gives 2.8 to 3.6 dB less than the transistor run. That suggests that the varactors make most of the harmonic, but the shares of the varactors, the junctions on RFIN and the LNA stand-in were not separated in any run. The other corners were not run.

### 4.3 Noise

The noise figure is that of a passive network at the corner's temperature, F = 1 + (T/290 K)(1/Ga - 1), from the model's available gain at the peak of each setting. The LNA stand-in's input capacitance stays in the network, because it tunes the tank, but its loss is the LNA's and is left out. The figure runs from 2.2 to 3.5 dB over the settings and corners, highest near 2.0 GHz at 85 C.

## 5. Model

The model in `model/` builds the filter from its parts as scikit-rf networks: the board (both coils as R-L-R models with a Q of 30 at 1.41 GHz), the resistor bank, the varactor bank, the coupling block, the LNA stand-in's input and the drawn core's own loads. It is one sign-off bench, `model`, which runs its block runs at the corner that it is run at, fits them and maps the code space. The parts come from the runs in the following table.

| Part | Block run | Fitted as |
|---|---|---|
| resistor bank | pirf_rbank schematic, all off and each branch alone | admittance per branch, G(f) and C(f) |
| varactor unit and switch | pirf_varbank schematic (switch substrate paths on ptap1), all off and each branch alone, TANK current and Xk voltages, VTUNE 0 to 1.2 V in 50 mV steps | C(V) and series R(V) per branch, Ron, Xk node when off |
| coupling block | pirf_couple schematic, each port driven | 3 x 3 admittance matrix |
| LNA input | LNA stand-in | admittance |
| drawn core's own loads | extracted core at RFIN, every code 0, VTUNE 0 to 1.2 V | fixed load on RFIN (pad included), TANK and LNA, TANK-to-Xk wiring and well load per unit, each zero or above |

Each admittance is fitted as G(f) + jwC(f) from 0.4 to 4.5 GHz. The drawn core's loads are fitted once, from the runs with every code 0, and are then the same at every setting. The whole filter is then run on the extracted core at the three table settings and at the lowest code, whose every varactor branch is on, and the model is compared with each (`compared.csv` in the run folder). None of these states is in the fit. The 1.0 GHz comparison is the specification's row model_bw_1g0, and the project row model_bw holds the worst of the four within the same 10%. The fitted TANK-to-Xk wiring comes out at 5.9 fF per unit (184 fF for the bank), the load at Xk (well junction and its substrate path with Magic's Xk wiring) at 8.1 fF and 3.1 uS per unit at 1 GHz, and the fixed loads at 269 fF on RFIN (the 80 fF pad included) and 44 fF on TANK (typical model run of 2026-12-23, fitted from the extracted core before the switch strip and shield of this release, and not refreshed since). The schematic bank carries each switch's substrate path on a ptap1, so the varactor bank's block runs hold it. The project row model_fit holds the largest share of a node's admittance that the fitted loads leave at 5%.

The model's resistor error per code is its code conductance at 1.5 GHz against the geometric bank that the table was searched for (R = 3092.3 ohm, a = 1.180). It takes the rsil value and temperature and the switch Ron. The following table gives its range at each corner (`doc/plot_model.py`, same model runs).

| Corner | Lowest | Highest |
|---|---|---|
| tt | +2.0% (code 00001) | +14.0% (code 10000) |
| ss_hot | -23.3% (code 00001) | -8.0% (code 10000) |
| ff_cold | +27.9% (code 00001) | +37.8% (code 10000) |
| ss_cold_cmin | -2.4% (code 00001) | +10.1% (code 10000) |
| ff_hot_cmax | +0.1% (code 00001) | +12.4% (code 10000) |

The bank is only part of the tank's loss, so this spread moves the bandwidth far less (bw_1g0, section 4). The largest branch, code 10000, carries the distributed body of its rsil, which conducts more at 1.5 GHz than at DC.

Each model run leaves `settings.csv` (the 31 settings, with the tank swing at each P1dB estimate), `tuning.csv` (peak and bandwidth of every varactor code at VTUNE steps of 50 mV up to the lower of 1.2 V and VDD, resistor code 0), `rcodes.csv` (bandwidth and return loss of every resistor code at every setting), `branches.csv`, `rbank.csv`, `fits.csv`, `compared.csv` and one Touchstone file per setting in its run folder. `make touchstone` runs the model at the five corners and collects the 155 Touchstone files in `build/touchstone`. Port 1 is the source side of the series coil and port 2 the LNA pin, both at 50 ohm, with the LNA stand-in's input included.

## 6. Typical curves

The following plot shows the passband of every setting at tt from the block runs of the extracted core that `design/table.py` makes (`doc/plot_passband.py`). The 1.0, 1.5 and 2.0 GHz settings are drawn in blue.

![passband](passband.png)

The following plot gives bandwidth and return loss against setting at the five corners, from the model with the typical table.

![bandwidth and return loss](model_bw_rl.png)

The following plot gives noise figure and IIP3 against setting.

![noise figure and IIP3](model_nf_iip3.png)

The following plot gives the varactors' third-order P1dB estimate and the centre-frequency error against setting. Its squares are not those of section 4.1 but the extracted core's P1dB at tt from the record before the varactor bank was redrawn (-2.24 dBm at 1.0 GHz, -8.36 dBm at 1.5 GHz, and a withdrawn square at 2.0 GHz). The plot comes from an earlier `doc/plot_model.py`; `make datasheet` draws it with the two figures of section 4.1. The centre error is the peak's distance from the setting's f0 at each corner with the typical table, which is within +3.1% and -4.6%.

![P1dB and centre error](model_p1db_ferror.png)

`make datasheet` runs the model at the five corners and draws these three plots again (`doc/plot_model.py`).

## 7. Layout

The whole on-chip filter is one drawn cell, `pirf`, 393.7 by 189.0 um (0.0744 mm2 of bounding box). The drivers lie along the bottom edge with the code and supply pads, the resistor bank, the coupling block and the varactor bank in a row above them. RFIN and LNA leave on Metal5 at the left edge and VTUNE on Metal3 at the bottom edge. The cell passes the kit's DRC and LVS, and every row of section 4 is judged on its extracted netlist.

![layout](layout.png)

## 8. Not met

The following items are not met and stand in `signoff/pending` with their reasons.

| Item | Figure | Reason |
|---|---|---|
| offstate_2g0 | 0.214 to 0.249 mS, extracted core | the LNA stand-in, output block, tuning feed, hold resistors, gate feeds, off units and resistor bank alone take 0.121 mS at tt, over the 0.08 mS budget; the attempts are recorded in doc/failures.md (sections 24 and 28) |
| wiring over bare substrate | 1.5 GHz trim 0.151 mS against 0.2 mS with the wiring's substrate paths | the rows are judged on the netlist without those paths until the remaining RF routes and pads are shielded (doc/failures.md, section 33) |

The substrate paths of the Xk junctions and of the wiring are estimates (README, section 4). With the wiring's paths in the netlist, RFIN loses 0.321 mS at 2.0 GHz at tt with every code 0, against 0.240 mS without them, and 0.396 against 0.287 mS at 2.7 GHz (loss bench and a copy of it at 2.7 GHz, extracted core, on the drawing before the last shield). doc/crossings.md records the substrate sweep of the core before this release's switch strip and shield, and was not rerun. The lowest code reaches 0.959 GHz, so the stretch row of 0.9 GHz is not reached.

## 9. PIRF2, two bands

PIRF2 covers 0.70 to 2.70 GHz in two bands with two copies of the drawn core, each hard-wired to its own off-chip coil pair at its own RF pin and feeding its own LNA input. The coils are never switched, because a switch in the shunt coil's path would carry the tank's current. The code pins, VTUNE and the supplies are shared, so the idle core follows the codes of the band that is on. The LNA picks the band by biasing one of its two input devices. The idle core's RF pin sees its own coil pair and its antenna port at rest (50 ohm), and its LNA pin an unbiased input device.

### 9.1 Pins

The pins of PIRF2 are listed in the following table.

| Pin | Type | Function |
|---|---|---|
| RFA | analog | junction of band A's coils, 0 V DC |
| RFB | analog | junction of band B's coils, 0 V DC |
| LNAA, LNAB | analog | to the LNA input of band A and of band B, DC isolated by each core's 2 pF block |
| VTUNE | analog | tuning voltage of both cores, 0 V to the lower of 1.2 V and VDD, no DC current |
| R0..R4, V0..V4 | digital | resistor and varactor codes of both cores, as PIRF |
| VDD, VSS | supply | 1.08 to 1.32 V, 0 to 85 C |

### 9.2 Coil pairs

Each coil is modelled as R-L-R with a Q of 30 at its band's geometric centre, and each RF pin carries an 80 fF pad. The pairs are given in the following table. Band A keeps the 50 ohm share of the single band. Band B's top is the binding setting, where both coils take f/Q (about 95 MHz at 2.7 GHz) whatever their split, so its series coil is lengthened until the 50 ohm share leaves 12 dB of return loss (doc/failures.md, sections 26, 27 and 34). No lossless capacitor is fitted at RFB, because a 0.10 pF part of plus or minus 0.05 pF moves the top setting's centre by about 65 MHz for 4 MHz of bandwidth.

| Band | Settings | Ls | Lp | Leff | Coil Q peak | 50 ohm share |
|---|---|---|---|---|---|---|
| A | 0.70 to 1.40 GHz, 22 | 31 nH | 24.5 nH | 13.7 nH | 0.990 GHz | 113 MHz |
| B | 1.40 to 2.70 GHz, 40 | 18.1 nH | 4.81 nH | 3.80 nH | 1.944 GHz | 92 MHz |

### 9.3 Settings

Each band's table is made at the typical corner by `design/table.py --band a` or `--band b` from one block run of the extracted core on that band's board, and committed as `design/table_a.sp` and `design/table_b.sp`. No corner has its own table. The rows of the band's middle are taken at the setting just above its middle frequency (a11 at 1.067 GHz and b20 at 2.067 GHz), because 1.05 and 2.05 GHz fall between two settings. The passband of every setting of both bands at tt, from the tables' block runs (`doc/plot_passband.py --bands`), is shown in the following plot.

![passband of both bands](passband2.png)

The following tables give every setting with the model's figures at tt, printed by `doc/plot_model.py --band` from the model runs of the five corners made on 2026-12-23 with the commands of `make model` (build/model2), on the same core as section 3.

Band A:

| Setting | f0 (GHz) | V4..V0 | VTUNE (V) | R4..R0 | Peak (GHz) | BW (MHz) | Gain (dB) | RL (dB) | NF (dB) | IIP3 (dBm) | P1dB (dBm) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| a00 | 0.7000 | 11111 | 0.9555 | 01111 | 0.7012 | 197.6 | 9.62 | 17.7 | 2.67 | -2.7 | -4.0 |
| a01 | 0.7333 | 11111 | 0.8878 | 11011 | 0.7348 | 199.6 | 9.93 | 18.2 | 2.70 | -3.4 | -4.9 |
| a02 | 0.7667 | 11111 | 0.8347 | 11110 | 0.7679 | 199.7 | 10.29 | 18.1 | 2.68 | -2.2 | -3.9 |
| a03 | 0.8000 | 11111 | 0.7909 | 01011 | 0.8012 | 199.5 | 10.65 | 17.9 | 2.67 | 3.1 | -2.5 |
| a04 | 0.8333 | 11111 | 0.7432 | 10101 | 0.8353 | 199.7 | 10.98 | 17.9 | 2.66 | -1.2 | -6.0 |
| a05 | 0.8667 | 11111 | 0.6943 | 10110 | 0.8681 | 200.8 | 11.26 | 18.1 | 2.67 | -4.2 | -7.6 |
| a06 | 0.9000 | 11111 | 0.6351 | 11100 | 0.9014 | 199.5 | 11.63 | 17.6 | 2.63 | -5.1 | -8.0 |
| a07 | 0.9333 | 11111 | 0.5743 | 00101 | 0.9339 | 199.4 | 11.93 | 17.6 | 2.62 | -4.5 | -7.3 |
| a08 | 0.9667 | 11111 | 0.4816 | 00110 | 0.9677 | 199.3 | 12.24 | 17.4 | 2.61 | -2.8 | -5.5 |
| a09 | 1.0000 | 11111 | 0.3532 | 01010 | 1.0015 | 200.1 | 12.49 | 17.6 | 2.62 | -0.6 | -3.2 |
| a10 | 1.0333 | 11111 | 0.1661 | 01100 | 1.0350 | 200.0 | 12.77 | 17.6 | 2.61 | 1.2 | -1.3 |
| a11 | 1.0667 | 11101 | 0.0041 | 11000 | 1.0696 | 199.6 | 13.07 | 17.3 | 2.59 | 1.2 | -1.1 |
| a12 | 1.1000 | 11001 | 0.0837 | 00001 | 1.1023 | 199.9 | 13.31 | 17.3 | 2.59 | 1.2 | -1.1 |
| a13 | 1.1333 | 10110 | 0.0411 | 00010 | 1.1362 | 198.8 | 13.62 | 16.9 | 2.55 | 1.0 | -1.3 |
| a14 | 1.1667 | 10011 | 0.0250 | 00100 | 1.1694 | 198.9 | 13.86 | 16.9 | 2.55 | 0.9 | -1.4 |
| a15 | 1.2000 | 01111 | 0.1698 | 01000 | 1.2013 | 198.5 | 14.10 | 16.7 | 2.53 | 0.3 | -1.9 |
| a16 | 1.2333 | 01101 | 0.0827 | 10000 | 1.2362 | 200.8 | 14.26 | 17.3 | 2.57 | 1.2 | -1.0 |
| a17 | 1.2667 | 01011 | 0.0179 | 10000 | 1.2700 | 205.0 | 14.31 | 18.6 | 2.66 | 1.6 | -0.6 |
| a18 | 1.3000 | 00111 | 0.3306 | 10000 | 1.3017 | 211.7 | 14.25 | 20.7 | 2.79 | -0.0 | -2.2 |
| a19 | 1.3333 | 00111 | 0.1333 | 00000 | 1.3333 | 184.5 | 15.63 | 12.8 | 2.17 | 0.5 | -1.7 |
| a20 | 1.3667 | 00101 | 0.1489 | 00000 | 1.3683 | 189.8 | 15.61 | 14.0 | 2.29 | 1.5 | -0.7 |
| a21 | 1.4000 | 00011 | 0.2618 | 00000 | 1.4003 | 193.8 | 15.63 | 15.0 | 2.37 | 1.9 | -0.3 |

Band B:

| Setting | f0 (GHz) | V4..V0 | VTUNE (V) | R4..R0 | Peak (GHz) | BW (MHz) | Gain (dB) | RL (dB) | NF (dB) | IIP3 (dBm) | P1dB (dBm) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| b00 | 1.4000 | 11111 | 0.9092 | 00001 | 1.4007 | 200.3 | 8.67 | 16.8 | 3.76 | -5.1 | -7.1 |
| b01 | 1.4333 | 11111 | 0.8782 | 00010 | 1.4339 | 198.7 | 8.94 | 17.3 | 3.71 | -5.2 | -7.3 |
| b02 | 1.4667 | 11111 | 0.8505 | 00010 | 1.4668 | 199.5 | 9.11 | 17.2 | 3.71 | -5.1 | -7.1 |
| b03 | 1.5000 | 11111 | 0.8246 | 00010 | 1.4999 | 200.3 | 9.27 | 17.2 | 3.72 | -3.5 | -5.8 |
| b04 | 1.5333 | 11111 | 0.7996 | 00100 | 1.5341 | 198.9 | 9.53 | 17.6 | 3.67 | -0.4 | -4.1 |
| b05 | 1.5667 | 11111 | 0.7748 | 00100 | 1.5671 | 199.7 | 9.69 | 17.5 | 3.68 | 3.9 | -4.9 |
| b06 | 1.6000 | 11111 | 0.7500 | 01000 | 1.6024 | 198.6 | 9.94 | 17.9 | 3.64 | -1.8 | -6.8 |
| b07 | 1.6333 | 11111 | 0.7253 | 01000 | 1.6334 | 199.3 | 10.07 | 17.9 | 3.65 | -4.7 | -8.3 |
| b08 | 1.6667 | 11111 | 0.6995 | 10000 | 1.6675 | 198.7 | 10.29 | 18.1 | 3.62 | -5.8 | -8.9 |
| b09 | 1.7000 | 11111 | 0.6707 | 10000 | 1.6994 | 199.4 | 10.42 | 18.0 | 3.63 | -6.9 | -9.6 |
| b10 | 1.7333 | 11111 | 0.6394 | 10000 | 1.7336 | 200.3 | 10.56 | 17.9 | 3.63 | -6.8 | -9.3 |
| b11 | 1.7667 | 11111 | 0.6045 | 10000 | 1.7672 | 201.1 | 10.69 | 17.8 | 3.64 | -6.8 | -9.3 |
| b12 | 1.8000 | 11111 | 0.5648 | 10000 | 1.7997 | 202.0 | 10.82 | 17.6 | 3.65 | -6.0 | -8.3 |
| b13 | 1.8333 | 11111 | 0.5181 | 10000 | 1.8334 | 202.9 | 10.94 | 17.5 | 3.66 | -5.0 | -7.3 |
| b14 | 1.8667 | 11111 | 0.4636 | 10000 | 1.8671 | 203.9 | 11.06 | 17.3 | 3.68 | -3.9 | -6.2 |
| b15 | 1.9000 | 11111 | 0.3986 | 10000 | 1.9012 | 204.9 | 11.18 | 17.1 | 3.69 | -2.9 | -5.1 |
| b16 | 1.9333 | 11111 | 0.3213 | 10000 | 1.9342 | 205.9 | 11.29 | 17.0 | 3.70 | -1.7 | -3.9 |
| b17 | 1.9667 | 11111 | 0.2268 | 10000 | 1.9677 | 207.0 | 11.39 | 16.8 | 3.72 | -0.7 | -2.8 |
| b18 | 2.0000 | 11111 | 0.1070 | 10000 | 2.0013 | 208.1 | 11.50 | 16.6 | 3.73 | 0.2 | -1.9 |
| b19 | 2.0333 | 11110 | 0.0690 | 00000 | 2.0336 | 191.0 | 12.38 | 21.5 | 3.34 | -1.0 | -3.1 |
| b20 | 2.0667 | 11100 | 0.0597 | 00000 | 2.0676 | 194.4 | 12.37 | 20.4 | 3.41 | -0.8 | -2.9 |
| b21 | 2.1000 | 11010 | 0.0585 | 00000 | 2.1020 | 196.8 | 12.41 | 19.7 | 3.46 | -0.8 | -2.8 |
| b22 | 2.1333 | 10111 | 0.1570 | 00000 | 2.1344 | 199.2 | 12.44 | 19.0 | 3.50 | -1.2 | -3.2 |
| b23 | 2.1667 | 10111 | 0.0057 | 00000 | 2.1678 | 199.4 | 12.57 | 19.0 | 3.50 | -1.0 | -3.0 |
| b24 | 2.2000 | 10101 | 0.0252 | 00000 | 2.2026 | 203.4 | 12.54 | 17.9 | 3.58 | -0.7 | -2.7 |
| b25 | 2.2333 | 10011 | 0.0728 | 00000 | 2.2349 | 206.2 | 12.55 | 17.3 | 3.63 | -0.4 | -2.5 |
| b26 | 2.2667 | 01111 | 0.3111 | 00000 | 2.2660 | 210.5 | 12.49 | 16.3 | 3.72 | -2.3 | -4.3 |
| b27 | 2.3000 | 01111 | 0.1981 | 00000 | 2.2996 | 210.5 | 12.62 | 16.4 | 3.71 | -1.1 | -3.1 |
| b28 | 2.3333 | 01111 | 0.0442 | 00000 | 2.3330 | 210.5 | 12.75 | 16.4 | 3.70 | -0.2 | -2.2 |
| b29 | 2.3667 | 01101 | 0.1214 | 00000 | 2.3683 | 215.3 | 12.69 | 15.5 | 3.79 | -0.0 | -2.0 |
| b30 | 2.4000 | 01100 | 0.0835 | 00000 | 2.4019 | 218.6 | 12.68 | 14.9 | 3.85 | 0.4 | -1.5 |
| b31 | 2.4333 | 01011 | 0.0547 | 00000 | 2.4356 | 218.7 | 12.80 | 14.9 | 3.85 | 0.6 | -1.4 |
| b32 | 2.4667 | 01010 | 0.0098 | 00000 | 2.4703 | 222.1 | 12.79 | 14.4 | 3.90 | 0.8 | -1.2 |
| b33 | 2.5000 | 00111 | 0.3447 | 00000 | 2.4994 | 226.4 | 12.73 | 13.8 | 3.98 | -1.4 | -3.3 |
| b34 | 2.5333 | 00111 | 0.2025 | 00000 | 2.5330 | 225.9 | 12.86 | 13.9 | 3.97 | 0.6 | -1.3 |
| b35 | 2.5667 | 00110 | 0.1975 | 00000 | 2.5682 | 229.7 | 12.84 | 13.4 | 4.03 | 1.2 | -0.8 |
| b36 | 2.6000 | 00101 | 0.2128 | 00000 | 2.6021 | 231.8 | 12.88 | 13.1 | 4.06 | 1.6 | -0.4 |
| b37 | 2.6333 | 00100 | 0.2370 | 00000 | 2.6357 | 235.9 | 12.84 | 12.6 | 4.13 | 2.1 | 0.1 |
| b38 | 2.6667 | 00011 | 0.3033 | 00000 | 2.6667 | 236.1 | 12.94 | 12.6 | 4.13 | 2.0 | 0.1 |
| b39 | 2.7000 | 00011 | 0.0604 | 00000 | 2.7002 | 235.4 | 13.07 | 12.7 | 4.11 | 4.5 | 2.6 |

Band A's settings from a19 upwards and band B's from b19 upwards have no resistor branch on, so their bandwidth is the filter's own and is not trimmed. The model's figures of both bands over every setting and the five corners are summarised in the following tables (same model runs).

Band A:

| Figure | Lowest | Highest | Unit |
|---|---|---|---|
| bandwidth | 184.48 (tt, a19) | 219.39 (ff_cold, a18) | MHz |
| return loss | 12.77 (tt, a19) | 23.39 (ff_cold, a05) | dB |
| gain | 9.08 (ff_cold, a00) | 15.64 (ss_hot, a21) | dB |
| noise figure | 2.02 (ss_cold_cmin, a19) | 3.20 (ff_hot_cmax, a18) | dB |
| IIP3 | -5.23 (ss_hot, a07) | 3.90 (ff_hot_cmax, a04) | dBm |
| P1dB | -8.15 (ss_hot, a07) | 0.13 (ff_cold, a21) | dBm |
| centre error | -4.53 (ff_hot_cmax, a04) | 3.19 (ss_cold_cmin, a03) | % |

Band B:

| Figure | Lowest | Highest | Unit |
|---|---|---|---|
| bandwidth | 189.53 (ff_cold, b19) | 238.44 (ff_hot_cmax, b38) | MHz |
| return loss | 12.34 (ff_hot_cmax, b37) | 22.05 (ff_cold, b19) | dB |
| gain | 8.42 (ss_hot, b00) | 13.07 (tt, b39) | dB |
| noise figure | 3.10 (ff_cold, b19) | 4.70 (ff_hot_cmax, b37) | dB |
| IIP3 | -7.36 (ff_cold, b09) | 4.91 (ss_cold_cmin, b39) | dBm |
| P1dB | -9.96 (ff_cold, b09) | 3.00 (ss_cold_cmin, b39) | dBm |
| centre error | -4.66 (ff_hot_cmax, b07) | 3.07 (ss_cold_cmin, b04) | % |

The following plots give bandwidth and return loss against setting at the five corners, from the model with each band's typical table.

![band A, bandwidth and return loss](model_a_bw_rl.png)

![band B, bandwidth and return loss](model_b_bw_rl.png)

### 9.4 Electrical characteristics

The following table gives every row of PIRF2 with its limit and its worst figure over the five corners, from `signoff run signoff/pirf2.toml` in `.ci/run` on a clean clone on 2026-12-25 at commit 7132d27, every bench with both cores as the extracted core, run with KLU. The model rows compare the model on each band's board with the extracted cores at the band's three settings and its lowest code. All rows are the project's own, and none is missed.

| Row | Limit | Worst (extracted core) | Corner | Margin | Met |
|---|---|---|---|---|---|
| tune_a_low | 0.7 GHz or less | 0.673181 GHz | ss_cold_cmin | 0.0268 GHz | yes |
| tune_a_high | 1.4 GHz or more | 1.47053 GHz | ss_hot | 0.0705 GHz | yes |
| tune_a_high_wiring | 1.452 GHz or more | 1.47053 GHz | ss_hot | 0.0185 GHz | yes |
| tune_b_low | 1.4 GHz or less | 1.30651 GHz | ss_cold_cmin | 0.0935 GHz | yes |
| tune_b_high | 2.7 GHz or more | 2.80859 GHz | ss_hot | 0.109 GHz | yes |
| tune_b_high_wiring | 2.8 GHz or more | 2.80859 GHz | ss_hot | 0.00859 GHz | yes |
| bw_a0g70 | 150 to 250 MHz | 186.17 to 210.27 MHz | ss_hot | 36.2 MHz | yes |
| bw_a1g05 | 150 to 250 MHz | 191.59 to 209.95 MHz | ff_cold | 40.1 MHz | yes |
| bw_a1g40 | 150 to 250 MHz | 194.49 to 198.08 MHz | ss_hot | 44.5 MHz | yes |
| bw_b1g40 | 150 to 250 MHz | 199.18 to 205.62 MHz | ss_cold_cmin | 44.4 MHz | yes |
| bw_b2g05 | 150 to 250 MHz | 194.1 to 200.88 MHz | ff_cold | 44.1 MHz | yes |
| bw_b2g70 | 150 to 250 MHz | 237.09 to 239.08 MHz | ff_hot_cmax | 10.9 MHz | yes |
| gain_a0g70 | 5 dB or more | 9.08118 dB | ff_cold | 4.08 dB | yes |
| gain_a1g05 | 5 dB or more | 12.595 dB | ff_cold | 7.6 dB | yes |
| gain_a1g40 | 5 dB or more | 15.4397 dB | ff_hot_cmax | 10.4 dB | yes |
| gain_b1g40 | 5 dB or more | 8.41125 dB | ss_hot | 3.41 dB | yes |
| gain_b2g05 | 5 dB or more | 12.0724 dB | ss_hot | 7.07 dB | yes |
| gain_b2g70 | 5 dB or more | 12.9302 dB | ss_cold_cmin | 7.93 dB | yes |
| rl_a0g70 | 10 dB or more | 14.3709 dB | ss_hot | 4.37 dB | yes |
| rl_a1g05 | 10 dB or more | 14.8525 dB | ss_hot | 4.85 dB | yes |
| rl_a1g40 | 10 dB or more | 15.1952 dB | ss_hot | 5.2 dB | yes |
| rl_b1g40 | 10 dB or more | 15.753 dB | ss_cold_cmin | 5.75 dB | yes |
| rl_b2g05 | 10 dB or more | 18.3479 dB | ss_hot | 8.35 dB | yes |
| rl_b2g70 | 10 dB or more | 12.2899 dB | ff_hot_cmax | 2.29 dB | yes |
| p1db_a0g70 | -12 dBm or more | -3.042 dBm | ss_hot | 8.96 dBm | yes |
| p1db_b1g40 | -12 dBm or more | -5.671 dBm | ss_cold_cmin | 6.33 dBm | yes |
| main_a | 10 dB or more | 14.842 dB | tt | 4.84 dB | yes |
| main_b | 10 dB or more | 18.68 dB | tt | 8.68 dB | yes |
| model_bw_a | 10 % or less | 0.661521 % | ss_hot | 9.34 % | yes |
| model_bw_b | 10 % or less | 0.791092 % | ss_hot | 9.21 % | yes |
| idd_static | 2 uA or less | 0.0593363 uA | tt | 1.94 uA | yes |
| bw_sigma_a0g70 | 12 MHz or less | 0.046936 MHz | tt | 12 MHz | yes |

### 9.5 Layout

The top cell `pirf2` is 393.7 by 384.0 um (0.1512 mm2), two cores with core A mirrored below core B, so that both cores' code, supply and VTUNE pads face each other across a 6 um channel of straight Metal3 straps. The two cores' RF wiring lies about 250 um apart. The top passes the kit's DRC and LVS, and its area and the static current of both cores on Magic's extraction of the top are held in `signoff/pirf2_top.toml`.

![top](layout2.png)

## 10. Selectivity

The filter is a single tuned tank, so its selectivity follows from its loaded Q. The following tables give the rejection, the peak gain less the gain at each point, at half and twice each checked setting's f0 and 200 MHz either side of its peak, at tt, as model / extracted core. The model's figures come from the model runs of sections 3 and 9.3 (`selectivity.csv` of each run). The extracted figures come from a wide AC run of the whole filter on the extracted core (0.3 to 6 GHz, 400 points a decade) at the same three settings, made by the same model bench (`selectivity_check.csv`). The last row of each table is the lowest rejection over every setting of the table, from the model. A point outside 0.4 to 4.5 GHz, where the model's blocks were fitted, has no model figure (n/a).

PIRF, rejection in dB (model / extracted core). The largest difference between the two at tt is 0.054 dB.

| Setting | f0 (GHz) | f0 / 2 | 2 f0 | peak - 200 MHz | peak + 200 MHz |
|---|---|---|---|---|---|
| s00 | 1.0000 | 12.6 / 12.6 | 23.3 / 23.3 | 6.4 / 6.4 | 7.6 / 7.6 |
| s15 | 1.5000 | 15.6 / 15.5 | 26.9 / 26.9 | 6.6 / 6.6 | 7.4 / 7.4 |
| s30 | 2.0000 | 17.0 / 16.9 | 28.6 / 28.5 | 6.0 / 5.9 | 6.6 / 6.6 |
| lowest, model | | 12.6 (s00) | 23.3 (s00) | 6.0 (s30) | 6.6 (s30) |

PIRF2, band A, rejection in dB (model / extracted core). The largest difference between the two at tt is 0.053 dB.

| Setting | f0 (GHz) | f0 / 2 | 2 f0 | peak - 200 MHz | peak + 200 MHz |
|---|---|---|---|---|---|
| a00 | 0.7000 | n/a / 9.7 | 20.4 / 20.4 | 6.2 / 6.2 | 8.0 / 8.0 |
| a11 | 1.0667 | 12.6 / 12.6 | 24.0 / 24.0 | 6.4 / 6.4 | 7.6 / 7.6 |
| a21 | 1.4000 | 15.0 / 14.9 | 26.7 / 26.6 | 6.7 / 6.7 | 7.7 / 7.6 |
| lowest, model | | 10.5 (a03) | 20.4 (a00) | 6.1 (a18) | 7.1 (a18) |

PIRF2, band B, rejection in dB (model / extracted core). The largest difference between the two at tt is 0.062 dB.

| Setting | f0 (GHz) | f0 / 2 | 2 f0 | peak - 200 MHz | peak + 200 MHz |
|---|---|---|---|---|---|
| b00 | 1.4000 | 15.4 / 15.4 | 26.2 / 26.2 | 6.6 / 6.6 | 7.4 / 7.4 |
| b20 | 2.0667 | 18.5 / 18.5 | 29.9 / 29.9 | 6.9 / 6.8 | 7.5 / 7.5 |
| b39 | 2.7000 | 19.0 / 18.9 | n/a / 30.5 | 5.7 / 5.6 | 6.1 / 6.1 |
| lowest, model | | 15.4 (b00) | 26.2 (b00) | 5.6 (b38) | 6.1 (b38) |

The model bench prints the largest difference at every corner as sel_error_max_db, which no row gates. At the lowest point the rejection 200 MHz off the peak is about 6 dB, which is what a 200 MHz -3 dB bandwidth gives a single tank. An octave away it is 10 to 19 dB below the band and 20 to 30 dB above it.
