# PIRF tunable roofing filter, datasheet

PIRF is a passive roofing filter for the receive input of a multiband LTE transceiver on IHP SG13G2. It tunes from 1.0 to 2.0 GHz in 31 settings, holds its -3 dB bandwidth near 200 MHz, and keeps large out-of-band signals away from the LNA gate behind it. Only passive devices and switches sit in the signal path. The filter has no feedback amplifier and no self-biased block, so no stability or start-up figure applies to it.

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
| pirf_varbank | five binary branches of a PMOS varactor unit (16 fingers, L = 1.55 um), each node Xk switched to VSS by an sg13_lv NMOS and held there by 100 kohm of rhigh |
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

The following table gives every setting with the model's figures at the typical corner (tt, 1.2 V, 27 C). It is printed by `doc/plot_model.py` from the model runs of `make model` on 2026-12-23, which use the extracted core for the drawn core's own loads (section 5). NF is the noise figure from the network's loss, and IIP3 and P1dB come from the varactors' C(V) polynomial alone.

| Setting | f0 (GHz) | V4..V0 | VTUNE (V) | R4..R0 | Peak (GHz) | BW (MHz) | Gain (dB) | RL (dB) | NF (dB) | IIP3 (dBm) | P1dB (dBm) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| s00 | 1.0000 | 11110 | 0.9439 | 01101 | 1.0009 | 200.3 | 9.34 | 20.7 | 2.87 | -3.8 | -5.3 |
| s01 | 1.0333 | 11111 | 0.8794 | 11001 | 1.0339 | 199.4 | 9.66 | 20.2 | 2.83 | -4.4 | -5.9 |
| s02 | 1.0667 | 11111 | 0.8393 | 11010 | 1.0668 | 199.9 | 9.91 | 20.1 | 2.82 | -3.4 | -5.0 |
| s03 | 1.1000 | 11111 | 0.8069 | 00011 | 1.0999 | 199.7 | 10.18 | 19.9 | 2.80 | -2.3 | -4.0 |
| s04 | 1.1333 | 11111 | 0.7714 | 00101 | 1.1333 | 200.2 | 10.42 | 19.9 | 2.79 | 5.7 | -3.6 |
| s05 | 1.1667 | 11111 | 0.7358 | 10001 | 1.1667 | 199.3 | 10.72 | 19.3 | 2.76 | -2.6 | -6.9 |
| s06 | 1.2000 | 11111 | 0.6998 | 10010 | 1.2001 | 198.7 | 10.99 | 19.0 | 2.73 | -4.9 | -8.2 |
| s07 | 1.2333 | 11111 | 0.6584 | 01100 | 1.2330 | 200.2 | 11.16 | 19.4 | 2.75 | -6.4 | -9.2 |
| s08 | 1.2667 | 11111 | 0.6094 | 11000 | 1.2662 | 198.5 | 11.46 | 18.7 | 2.70 | -6.3 | -8.9 |
| s09 | 1.3000 | 11111 | 0.5511 | 11000 | 1.2998 | 201.0 | 11.58 | 19.4 | 2.74 | -5.1 | -7.6 |
| s10 | 1.3333 | 11111 | 0.4933 | 00001 | 1.3320 | 198.3 | 11.91 | 18.4 | 2.68 | -4.2 | -6.6 |
| s11 | 1.3667 | 11111 | 0.4036 | 00001 | 1.3654 | 200.5 | 12.03 | 19.1 | 2.71 | -2.2 | -4.6 |
| s12 | 1.4000 | 11111 | 0.2837 | 00010 | 1.3986 | 198.5 | 12.32 | 18.3 | 2.66 | -0.8 | -3.1 |
| s13 | 1.4333 | 11111 | 0.1175 | 00010 | 1.4319 | 200.7 | 12.43 | 18.9 | 2.70 | 0.9 | -1.4 |
| s14 | 1.4667 | 11101 | 0.0394 | 00100 | 1.4665 | 201.3 | 12.62 | 19.0 | 2.70 | 0.8 | -1.4 |
| s15 | 1.5000 | 11010 | 0.0514 | 10000 | 1.5012 | 201.2 | 12.83 | 18.7 | 2.68 | 0.7 | -1.5 |
| s16 | 1.5333 | 10111 | 0.1162 | 10000 | 1.5334 | 205.7 | 12.83 | 20.1 | 2.77 | 0.7 | -1.5 |
| s17 | 1.5667 | 10101 | 0.0796 | 10000 | 1.5683 | 210.8 | 12.82 | 21.6 | 2.87 | 1.0 | -1.1 |
| s18 | 1.6000 | 10100 | 0.0074 | 00000 | 1.6009 | 192.9 | 13.76 | 15.8 | 2.46 | -0.4 | -2.6 |
| s19 | 1.6333 | 10010 | 0.0042 | 00000 | 1.6344 | 196.8 | 13.78 | 16.8 | 2.54 | -0.3 | -2.4 |
| s20 | 1.6667 | 10000 | 0.0114 | 00000 | 1.6686 | 201.7 | 13.75 | 18.2 | 2.64 | 0.1 | -2.0 |
| s21 | 1.7000 | 01110 | 0.1058 | 00000 | 1.6960 | 204.8 | 13.77 | 19.1 | 2.70 | 0.3 | -1.8 |
| s22 | 1.7333 | 01100 | 0.1516 | 00000 | 1.7309 | 210.6 | 13.71 | 20.8 | 2.81 | 0.3 | -1.7 |
| s23 | 1.7667 | 01011 | 0.0759 | 00000 | 1.7636 | 213.2 | 13.77 | 21.5 | 2.85 | 1.0 | -1.0 |
| s24 | 1.8000 | 01001 | 0.1698 | 00000 | 1.7984 | 220.1 | 13.68 | 22.8 | 2.98 | 0.9 | -1.1 |
| s25 | 1.8333 | 01000 | 0.0910 | 00000 | 1.8328 | 224.7 | 13.67 | 23.0 | 3.06 | 2.0 | 0.0 |
| s26 | 1.8667 | 00111 | 0.0838 | 00000 | 1.8612 | 226.9 | 13.72 | 22.9 | 3.10 | 2.4 | 0.4 |
| s27 | 1.9000 | 00101 | 0.2610 | 00000 | 1.8970 | 235.8 | 13.57 | 21.4 | 3.25 | 1.7 | -0.2 |
| s28 | 1.9333 | 00100 | 0.2319 | 00000 | 1.9316 | 241.5 | 13.53 | 20.2 | 3.35 | 2.9 | 1.0 |
| s29 | 1.9667 | 00011 | 0.2622 | 00000 | 1.9626 | 245.8 | 13.52 | 19.3 | 3.42 | 3.6 | 1.7 |
| s30 | 2.0000 | 00010 | 0.2555 | 00000 | 1.9982 | 252.4 | 13.46 | 18.0 | 3.52 | 5.3 | 3.4 |

From s18 upwards no resistor branch is on, so the bandwidth grows with the filter's own loss and is not trimmed. The jump of VTUNE and code at s14 and s18 comes from the table search, which keeps the varactor code with the most resistor trim at each setting.

## 4. Electrical characteristics

The following table gives every row of the specification and of the project with its limit and its worst figure over the five corners (tt, ss_hot, ff_cold, ss_cold_cmin, ff_hot_cmax). Transistor figures come from `signoff run signoff/pirf.toml` in `.ci/run` on a clean clone on 2026-12-23 (README, section 5), every bench on the extracted core. Model figures come from the model bench, run by `make model` on 2026-12-23 and in the same sign-off run. Where both can give a figure, both are shown.

| Row | Limit | Worst, extracted core | Corner | Model | Met |
|---|---|---|---|---|---|
| tune_low, lowest code | 1.0 GHz or below | 0.949 GHz | ss_cold_cmin | | yes |
| tune_high, highest code | 2.0 GHz or above | 2.067 GHz | ss_hot | | yes |
| bw_1g0 | 150 to 250 MHz | 196.0 to 208.1 MHz | ff_cold | 196.3 to 208.5 MHz | yes |
| bw_1g5 | 150 to 250 MHz | 199.3 to 203.4 MHz | ff_cold | 200.7 to 204.9 MHz | yes |
| bw_2g0 | 150 to 250 MHz | 252.2 to 258.0 MHz | ff_cold | 250.1 to 255.9 MHz | no |
| gain_1g0 | 5 dB or more | 9.00 dB | ff_cold | 9.00 dB | yes |
| gain_1g5 | 5 dB or more | 12.71 dB | ff_cold | 12.66 dB | yes |
| gain_2g0 | 5 dB or more | 13.30 dB | ff_hot_cmax | 13.35 dB | yes |
| rl_1g0 | 10 dB or more | 18.90 dB | ss_hot | 19.0 dB | yes |
| rl_1g5 | 10 dB or more | 18.02 dB | ss_hot | 18.4 dB | yes |
| rl_2g0 | 10 dB or more | 17.00 dB | ff_cold | 17.3 dB | yes |
| p1db_1g0 | -12 dBm or more | -3.87 dBm | ss_cold_cmin | -5.7 dBm (third-order estimate, varactors alone) | yes |
| bw_sigma_1g0, 30 samples | 12 MHz or less | 0.082 MHz | tt | | yes |
| idd_static | 2 uA or less | 0.023 uA | tt | | yes |
| main_tt, blocker rejection | 10 dB or more | 15.47 dB | tt | | yes |
| main, blocker rejection | 10 dB or more | 15.10 dB | ff_hot_cmax | | yes |
| model_bw_1g0, model against extracted core | 10% or less | | | 0.20% | yes |
| tune_low_stretch | 0.9 GHz or below | 0.949 GHz | ss_cold_cmin | | no (stretch) |
| p1db_1g0_stretch | -6 dBm or more | -3.87 dBm | ss_cold_cmin | | yes (stretch) |
| offstate_2g0 (project) | 0.08 mS or less | 0.401 mS | ff_hot_cmax | | no |
| tune_high_wiring (project) | 2.075 GHz or more | 2.067 GHz | ss_hot | | no |
| model_bw (project), four states | 10% or less | | | 0.82% | yes |
| model_fit (project) | 5% or less | | | 0.37% | yes |

bw_sigma_1g0 and idd_static are judged at tt, as the specification sets them, and main_tt at tt alone. The model's figures for bw_1g0, bw_1g5 and bw_2g0 are the bandwidth of rows s00, s15 and s30 at the five corners. Sign-off lists the model bench's netlist as schematic, because three of the four cells that it names (pirf_rbank, pirf_varbank, pirf_couple) are run from their schematics. Its transistor figure, the whole filter's AC at the 1.0 GHz setting, runs on the extracted core.

The model's figures over all 31 settings and five corners are summarised in the following table (`doc/plot_model.py`, same model runs).

| Figure | Lowest | Highest |
|---|---|---|
| bandwidth | 192.7 MHz (ff_cold, s18) | 255.9 MHz (ff_cold, s30) |
| return loss | 15.7 dB (ff_cold, s18) | 23.6 dB (ff_cold, s00) |
| gain | 9.00 dB (ff_cold, s00) | 13.78 dB (tt, s19) |
| noise figure | 2.29 dB (ff_cold, s18) | 4.04 dB (ff_hot_cmax, s30) |
| IIP3, varactors | -6.5 dBm (ss_cold_cmin, s07) | 5.7 dBm (ss_cold_cmin, s30) |
| P1dB, varactors | -9.2 dBm (tt, s07) | 3.9 dBm (ss_cold_cmin, s30) |
| centre error, typical table | -4.58% (ff_hot_cmax, s05) | +2.94% (ss_cold_cmin, s03) |

In the model only s30 exceeds 250 MHz of bandwidth, at every corner, and s29 comes within 1.3 MHz of it (248.7 MHz, ff_cold). s30 exceeds it on the extracted core too (section 8).

### 4.1 Large signal

Input compression has two sources. The MOS varactors' C(V) detunes the tank, and at the upper settings the n+ junctions on RFIN and the off switches conduct on the negative peaks, because RFIN sits at 0 V DC. The model holds the first alone. The following table gives P1dB at tt for the three table settings, from the transistor runs recorded in doc/stress.md (extracted core) and from the model.

| Setting | Extracted core | Model, varactors alone |
|---|---|---|
| 1.0 GHz | -2.24 dBm | -5.3 dBm |
| 1.5 GHz | -8.36 dBm | -1.5 dBm |
| 2.0 GHz | -4.87 dBm | +3.4 dBm |

At 1.5 and 2.0 GHz the junctions set the compression, which the model does not hold. The model's P1dB is a third-order estimate from the C(V) polynomial, which is fitted over VTUNE +/- 0.2 V, while the linear tank swing at its 1 dB point is 0.38 to 2.3 V over the settings (0.45 V at 1.0 GHz, `settings.csv`). Every model P1dB therefore lies outside its own fit and is an indication only. A harmonic balance of the same cubic, made in the model's review and not kept in the project, gave -7.1 dBm at 1.0 GHz against the estimate's -5.3 dBm. The transistor figures are the ones that count, and p1db_1g0 is judged on them. Note that the two do not describe the same state. The model takes TANK's bias as restored by the tuning feed, while the p1db bench runs each level for 17 ns, far shorter than the feed's 1.6 us, so TANK keeps the charge offset of the ring-up. That offset adds -(4/3) k2^2 / C_low to the model's k3'. This was confirmed once in a single-tone ngspice run of the small tank of `tests/test_distortion.py`, made while that test was written and not kept in it.

IIP3 is given by the model alone, for two tones 1 to some tens of MHz apart at the setting's centre. Its closed forms for the intercept, with the second-order terms that return through TANK at the sum and difference frequencies, and for the second harmonic are checked against ngspice transients of a small tank with a polynomial charge in `tests/test_distortion.py`, within 0.06 dB. Its lowest figure is -6.5 dBm (s07, ss_cold_cmin). In the model's review, two-tone transients of a schematic stand-in of the core gave -3.66 and -3.94 dBm at the 1.0 GHz setting and +4.9 and +4.8 dBm at 2.0 GHz, against the model's -3.87 and +4.23 dBm on the same stand-in (tt, runs not kept in the project). Near s04 the varactors' second- and third-order terms cancel, so the model's IIP3 peaks there.

### 4.2 Second harmonic of an octave-below blocker

A blocker at half the wanted frequency puts its second harmonic on the wanted channel. The following table gives it at the 1.5 GHz setting for a 0.75 GHz blocker, as the level of a 1.5 GHz input tone that would give the same LNA gate voltage.

| Blocker | Extracted core, tt | Model, varactors alone, tt |
|---|---|---|
| -15 dBm | -64.1 dBm | -67.7 dBm |
| 0 dBm | -34.3 dBm | -37.7 dBm |

The transistor figures come from `make harmonic` (doc/harmonic.md), run outside CI at tt alone. At 0 dBm the harmonic lies 4.3 dB under a -30 dBm wanted tone, and at the -15 dBm blocking level of the main bench it lies 34 dB under. The model, which holds the varactors' second-order charge alone, gives 3.4 dB less than the transistor run at both levels. That suggests that the varactors make most of the harmonic, but the shares of the varactors, the junctions on RFIN and the LNA stand-in were not separated in any run. The other corners were not run.

### 4.3 Noise

The noise figure is that of a passive network at the corner's temperature, F = 1 + (T/290 K)(1/Ga - 1), from the model's available gain at the peak of each setting. The LNA stand-in's input capacitance stays in the network, because it tunes the tank, but its loss is the LNA's and is left out. The figure runs from 2.3 to 4.0 dB over the settings and corners, highest at 2.0 GHz and 85 C.

## 5. Model

The model in `model/` builds the filter from its parts as scikit-rf networks: the board (both coils as R-L-R models with a Q of 30 at 1.41 GHz), the resistor bank, the varactor bank, the coupling block, the LNA stand-in's input and the drawn core's own loads. It is one sign-off bench, `model`, which runs its block runs at the corner that it is run at, fits them and maps the code space. The parts come from the runs in the following table.

| Part | Block run | Fitted as |
|---|---|---|
| resistor bank | pirf_rbank schematic, all off and each branch alone | admittance per branch, G(f) and C(f) |
| varactor unit and switch | pirf_varbank schematic, all off and each branch alone, TANK current and Xk voltages, VTUNE 0 to 1.2 V in 50 mV steps | C(V) and series R(V) per branch, Ron, Xk node when off |
| coupling block | pirf_couple schematic, each port driven | 3 x 3 admittance matrix |
| LNA input | LNA stand-in | admittance |
| drawn core's own loads | extracted core at RFIN, every code 0, VTUNE 0 to 1.2 V | fixed load on RFIN (pad included), TANK and LNA, TANK-to-Xk wiring and well load per unit, each zero or above |

Each admittance is fitted as G(f) + jwC(f) from 0.4 to 4.5 GHz. The drawn core's loads are fitted once, from the runs with every code 0, and are then the same at every setting. The whole filter is then run on the extracted core at the three table settings and at the lowest code, whose every varactor branch is on, and the model is compared with each (`compared.csv` in the run folder). None of these states is in the fit. The 1.0 GHz comparison is the specification's row model_bw_1g0, and the project row model_bw holds the worst of the four within the same 10%. The fitted TANK-to-Xk wiring comes out at 11.5 fF per unit (355 fF for the bank), the well load at 7.6 fF and 7 uS per unit at 1 GHz, and the fixed loads at 269 fF on RFIN (the 80 fF pad included) and 37 fF on TANK (typical run of `make model`, fitted from the extracted core). The project row model_fit holds the largest share of a node's admittance that the fitted loads leave at 5%.

The model's resistor error per code is its code conductance at 1.5 GHz against the geometric bank that the table was searched for (R = 2971.7 ohm, a = 1.190). It takes the rsil value and temperature and the switch Ron. The following table gives its range at each corner (`doc/plot_model.py`, same model runs).

| Corner | Lowest | Highest |
|---|---|---|
| tt | -2.0% (code 00001) | +13.3% (code 10000) |
| ss_hot | -26.3% (code 00001) | -8.6% (code 10000) |
| ff_cold | +22.9% (code 00001) | +37.0% (code 10000) |
| ss_cold_cmin | -6.2% (code 00001) | +9.4% (code 10000) |
| ff_hot_cmax | -3.8% (code 00001) | +11.7% (code 10000) |

The bank is only part of the tank's loss, so this spread moves the bandwidth far less (bw_1g0, section 4). The largest branch, code 10000, carries the distributed body of its rsil, which conducts more at 1.5 GHz than at DC.

Each model run leaves `settings.csv` (the 31 settings, with the tank swing at each P1dB estimate), `tuning.csv` (peak and bandwidth of every varactor code at VTUNE steps of 50 mV up to the lower of 1.2 V and VDD, resistor code 0), `rcodes.csv` (bandwidth and return loss of every resistor code at every setting), `branches.csv`, `rbank.csv`, `fits.csv`, `compared.csv` and one Touchstone file per setting in its run folder. `make touchstone` runs the model at the five corners and collects the 155 Touchstone files in `build/touchstone`. Port 1 is the source side of the series coil and port 2 the LNA pin, both at 50 ohm, with the LNA stand-in's input included.

## 6. Typical curves

The following plot shows the passband of every setting at tt from the block runs of the extracted core that `design/table.py` makes (`doc/plot_passband.py`). The 1.0, 1.5 and 2.0 GHz settings are drawn in blue.

![passband](passband.png)

The following plot gives bandwidth and return loss against setting at the five corners, from the model with the typical table.

![bandwidth and return loss](model_bw_rl.png)

The following plot gives noise figure and IIP3 against setting.

![noise figure and IIP3](model_nf_iip3.png)

The following plot gives the varactors' third-order P1dB estimate, with the three transistor figures of section 4.1 as squares, and the centre-frequency error against setting. The centre error is the peak's distance from the setting's f0 at each corner with the typical table, which is within +2.9% and -4.6%.

![P1dB and centre error](model_p1db_ferror.png)

`make datasheet` runs the model at the five corners and draws these three plots again (`doc/plot_model.py`).

## 7. Layout

The whole on-chip filter is one drawn cell, `pirf`, 387.1 by 192.2 um (0.0744 mm2 of bounding box). The drivers lie along the bottom edge with the code and supply pads, the resistor bank, the coupling block and the varactor bank in a row above them. RFIN and LNA leave on Metal5 at the left edge and VTUNE on Metal3 at the bottom edge. The cell passes the kit's DRC and LVS, and every row of section 4 is judged on its extracted netlist.

![layout](layout.png)

## 8. Not met

The following rows are not met and stand in `signoff/pending` with their reasons.

| Row | Figure | Reason |
|---|---|---|
| bw_2g0 | 252.2 to 258.0 MHz, extracted core | the off Xk wells lose about 0.26 of the 0.37 mS at RFIN at 2 GHz through their junctions and substrate path, and the 2.0 GHz setting has no resistor branch on to trim it back; three attempts are recorded in doc/failures.md |
| offstate_2g0 | 0.360 to 0.401 mS | the same cause |
| tune_high_wiring | 2.067 GHz at ss_hot | the eleven-finger switch rows that restored the 1.5 GHz trim took the room for 10% more wiring at the cap corner |

The next lever for the first two is the TANK-to-Xk wiring inside the varactor bank, which the model's fit puts at 355 fF. The lowest code reaches 0.949 GHz, so the stretch row of 0.9 GHz is not reached.
