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

The following table gives every setting with the model's figures at the typical corner (tt, 1.2 V, 27 C). It is printed by `doc/plot_model.py` from the model runs of the five corners made on 2026-12-23 with the commands of `make model` (build/model), which use the extracted core for the drawn core's own loads (section 5). NF is the noise figure from the network's loss, and IIP3 and P1dB come from the varactors' C(V) polynomial alone.

| Setting | f0 (GHz) | V4..V0 | VTUNE (V) | R4..R0 | Peak (GHz) | BW (MHz) | Gain (dB) | RL (dB) | NF (dB) | IIP3 (dBm) | P1dB (dBm) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| s00 | 1.0000 | 11111 | 0.9517 | 11010 | 1.0010 | 200.0 | 9.36 | 20.2 | 2.86 | -3.9 | -5.5 |
| s01 | 1.0333 | 11111 | 0.9073 | 00011 | 1.0344 | 200.1 | 9.64 | 20.1 | 2.84 | -4.8 | -6.5 |
| s02 | 1.0667 | 11111 | 0.8669 | 00101 | 1.0675 | 200.4 | 9.90 | 20.0 | 2.83 | -4.8 | -6.5 |
| s03 | 1.1000 | 11111 | 0.8306 | 10001 | 1.1006 | 199.4 | 10.21 | 19.5 | 2.79 | -3.5 | -5.4 |
| s04 | 1.1333 | 11111 | 0.7970 | 10010 | 1.1345 | 198.8 | 10.50 | 19.1 | 2.76 | 0.4 | -3.4 |
| s05 | 1.1667 | 11111 | 0.7639 | 01100 | 1.1681 | 200.1 | 10.70 | 19.4 | 2.77 | 1.3 | -5.5 |
| s06 | 1.2000 | 11111 | 0.7301 | 11000 | 1.2011 | 198.4 | 11.01 | 18.7 | 2.72 | -4.0 | -8.0 |
| s07 | 1.2333 | 11111 | 0.6956 | 11000 | 1.2345 | 200.4 | 11.16 | 19.3 | 2.75 | -5.5 | -8.8 |
| s08 | 1.2667 | 11111 | 0.6633 | 00001 | 1.2666 | 198.1 | 11.48 | 18.4 | 2.69 | -6.9 | -9.7 |
| s09 | 1.3000 | 11111 | 0.6198 | 00001 | 1.2998 | 199.9 | 11.63 | 19.0 | 2.72 | -6.6 | -9.3 |
| s10 | 1.3333 | 11111 | 0.5684 | 00010 | 1.3331 | 197.9 | 11.93 | 18.2 | 2.67 | -6.0 | -8.6 |
| s11 | 1.3667 | 11111 | 0.5054 | 00010 | 1.3673 | 199.7 | 12.07 | 18.7 | 2.70 | -4.6 | -7.1 |
| s12 | 1.4000 | 11111 | 0.4267 | 00100 | 1.4005 | 198.0 | 12.35 | 18.0 | 2.65 | -3.4 | -5.9 |
| s13 | 1.4333 | 11111 | 0.3279 | 00100 | 1.4341 | 199.8 | 12.48 | 18.5 | 2.68 | -1.9 | -4.3 |
| s14 | 1.4667 | 11111 | 0.1968 | 01000 | 1.4678 | 198.6 | 12.74 | 18.0 | 2.64 | -0.7 | -3.0 |
| s15 | 1.5000 | 11111 | 0.0135 | 01000 | 1.5012 | 200.3 | 12.86 | 18.5 | 2.67 | -0.1 | -2.3 |
| s16 | 1.5333 | 11100 | 0.0068 | 10000 | 1.5359 | 203.9 | 12.91 | 19.6 | 2.73 | -0.1 | -2.3 |
| s17 | 1.5667 | 11001 | 0.0375 | 10000 | 1.5697 | 208.1 | 12.92 | 21.0 | 2.82 | 0.2 | -1.9 |
| s18 | 1.6000 | 10111 | 0.0675 | 00000 | 1.6011 | 188.3 | 13.95 | 14.6 | 2.37 | -1.2 | -3.4 |
| s19 | 1.6333 | 10101 | 0.0294 | 00000 | 1.6357 | 192.2 | 13.97 | 15.6 | 2.44 | -1.1 | -3.2 |
| s20 | 1.6667 | 10011 | 0.0200 | 00000 | 1.6682 | 194.8 | 14.02 | 16.4 | 2.50 | -1.0 | -3.1 |
| s21 | 1.7000 | 01111 | 0.2436 | 00000 | 1.6998 | 198.2 | 14.04 | 17.3 | 2.57 | -2.0 | -4.2 |
| s22 | 1.7333 | 01111 | 0.0515 | 00000 | 1.7333 | 198.7 | 14.18 | 17.5 | 2.57 | -0.6 | -2.7 |
| s23 | 1.7667 | 01101 | 0.0691 | 00000 | 1.7683 | 203.3 | 14.16 | 18.9 | 2.66 | -0.3 | -2.4 |
| s24 | 1.8000 | 01011 | 0.1226 | 00000 | 1.8019 | 206.7 | 14.18 | 20.0 | 2.73 | -0.1 | -2.2 |
| s25 | 1.8333 | 01010 | 0.0158 | 00000 | 1.8365 | 210.1 | 14.21 | 21.1 | 2.79 | 0.4 | -1.7 |
| s26 | 1.8667 | 00111 | 0.3078 | 00000 | 1.8665 | 213.9 | 14.19 | 22.2 | 2.86 | -1.1 | -3.2 |
| s27 | 1.9000 | 00111 | 0.0821 | 00000 | 1.9000 | 214.0 | 14.34 | 22.2 | 2.86 | 1.2 | -0.8 |
| s28 | 1.9333 | 00101 | 0.2193 | 00000 | 1.9353 | 220.2 | 14.26 | 23.6 | 2.97 | 1.1 | -0.9 |
| s29 | 1.9667 | 00100 | 0.1749 | 00000 | 1.9688 | 224.4 | 14.25 | 23.8 | 3.05 | 2.4 | 0.4 |
| s30 | 2.0000 | 00011 | 0.1700 | 00000 | 2.0003 | 224.8 | 14.37 | 23.8 | 3.05 | 3.4 | 1.4 |

From s18 upwards no resistor branch is on, so the bandwidth grows with the filter's own loss and is not trimmed. The jumps of VTUNE and code at s16 and s18 come from the table search, which keeps the varactor code with the most resistor trim at each setting.

## 4. Electrical characteristics

The following table gives every row of the specification and of the project with its limit and its worst figure over the five corners (tt, ss_hot, ff_cold, ss_cold_cmin, ff_hot_cmax). Transistor figures come from `signoff run signoff/pirf.toml` in `.ci/run` on a clean clone on 2026-12-23 (README, section 5), every bench on the extracted core. Model figures come from the model bench at the five corners, run on 2026-12-23 with the command of `make model` on the same core (build/model): the bandwidth, gain and return loss of rows s00, s15 and s30, and the model rows as the sign-off run gave them. Where both can give a figure, both are shown.

| Row | Limit | Worst, extracted core | Corner | Model | Met |
|---|---|---|---|---|---|
| tune_low, lowest code | 1.0 GHz or below | 0.960 GHz | ss_cold_cmin | | yes |
| tune_high, highest code | 2.0 GHz or above | 2.091 GHz | ss_hot | | yes |
| bw_1g0 | 150 to 250 MHz | 196.5 to 206.8 MHz | ff_cold | 196.6 to 207.0 MHz | yes |
| bw_1g5 | 150 to 250 MHz | 198.3 to 205.0 MHz | ff_cold | 198.1 to 204.9 MHz | yes |
| bw_2g0 | 150 to 250 MHz | 225.9 to 228.5 MHz | ff_hot_cmax | 224.6 to 227.5 MHz | yes |
| gain_1g0 | 5 dB or more | 9.06 dB | ff_cold | 9.07 dB | yes |
| gain_1g5 | 5 dB or more | 12.63 dB | ff_cold | 12.64 dB | yes |
| gain_2g0 | 5 dB or more | 14.23 dB | ff_hot_cmax | 14.27 dB | yes |
| rl_1g0 | 10 dB or more | 18.80 dB | ss_hot | 18.9 dB | yes |
| rl_1g5 | 10 dB or more | 17.79 dB | ss_hot | 17.7 dB | yes |
| rl_2g0 | 10 dB or more | 23.50 dB | ff_hot_cmax | 23.7 dB | yes |
| p1db_1g0 | -12 dBm or more | -4.49 dBm | ss_cold_cmin | -5.9 dBm (third-order estimate, varactors alone) | yes |
| bw_sigma_1g0, 30 samples | 12 MHz or less | 0.074 MHz | tt | | yes |
| idd_static | 2 uA or less | 0.032 uA | tt | | yes |
| main_tt, blocker rejection | 10 dB or more | 15.44 dB | tt | | yes |
| main, blocker rejection | 10 dB or more | 15.02 dB | ff_hot_cmax | | yes |
| model_bw_1g0, model against extracted core | 10% or less | | | 0.11% | yes |
| tune_low_stretch | 0.9 GHz or below | 0.960 GHz | ss_cold_cmin | | no (stretch) |
| p1db_1g0_stretch | -6 dBm or more | -4.49 dBm | ss_cold_cmin | | yes (stretch) |
| offstate_2g0 (project) | 0.08 mS or less | 0.267 mS | ff_hot_cmax | | no |
| tune_high_wiring (project) | 2.075 GHz or more | 2.091 GHz | ss_hot | | yes |
| model_bw (project), four states | 10% or less | | | 0.54% | yes |
| model_fit (project) | 5% or less | | | 0.23% | yes |

bw_sigma_1g0 and idd_static are judged at tt, as the specification sets them, and main_tt at tt alone. The model's figures for bw_1g0, bw_1g5 and bw_2g0 are the bandwidth of rows s00, s15 and s30 at the five corners. Sign-off lists the model bench's netlist as schematic, because three of the four cells that it names (pirf_rbank, pirf_varbank, pirf_couple) are run from their schematics. Its transistor figure, the whole filter's AC at the 1.0 GHz setting, runs on the extracted core.

The model's figures over all 31 settings and five corners are summarised in the following table (`doc/plot_model.py`, same model runs).

| Figure | Lowest | Highest |
|---|---|---|
| bandwidth | 187.99 MHz (ff_cold, s18) | 227.50 MHz (ff_hot_cmax, s30) |
| return loss | 14.56 dB (ff_cold, s18) | 23.89 dB (ff_hot_cmax, s28) |
| gain | 9.07 dB (ff_cold, s00) | 14.37 dB (tt, s30) |
| noise figure | 2.19 dB (ff_cold, s18) | 3.53 dB (ff_hot_cmax, s29) |
| IIP3, varactors | -7.03 dBm (ss_cold_cmin, s08) | 5.01 dBm (ff_hot_cmax, s06) |
| P1dB, varactors | -9.76 dBm (ss_cold_cmin, s08) | 1.69 dBm (ss_cold_cmin, s30) |
| centre error, typical table | -4.62% (ff_hot_cmax, s06) | 3.14% (ss_cold_cmin, s04) |

In the model no setting exceeds 250 MHz of bandwidth at any corner; the widest is s30 at ff_hot_cmax (227.5 MHz).

### 4.1 Large signal

Input compression has two sources. The MOS varactors' C(V) detunes the tank, and at the upper settings the n+ junctions on RFIN and the off switches conduct on the negative peaks, because RFIN sits at 0 V DC. The model holds the first alone. The following table gives P1dB at tt for the three table settings, from the transistor runs recorded in doc/stress.md (extracted core) and from the model.

| Setting | Extracted core | Model, varactors alone |
|---|---|---|
| 1.0 GHz | -2.54 dBm | -5.5 dBm |
| 1.5 GHz | -9.55 dBm | -2.3 dBm |
| 2.0 GHz | -6.10 dBm | +1.4 dBm |

At 1.5 and 2.0 GHz the junctions set the compression, which the model does not hold. The model's P1dB is a third-order estimate from the C(V) polynomial, which is fitted over VTUNE +/- 0.2 V, while the linear tank swing at its 1 dB point is 0.37 to 2.1 V over the settings and corners (0.44 V at 1.0 GHz, tt, `settings.csv`). Every model P1dB therefore lies outside its own fit and is an indication only. A harmonic balance of the same cubic, made in the model's review and not kept in the project, gave -7.1 dBm at 1.0 GHz against the estimate's -5.3 dBm for the bank of that time (-5.5 dBm now). The transistor figures are the ones that count, and p1db_1g0 is judged on them. Note that the two do not describe the same state. The model takes TANK's bias as restored by the tuning feed, while the p1db bench runs each level for 17 ns, far shorter than the feed's 1.6 us, so TANK keeps the charge offset of the ring-up. That offset adds -(4/3) k2^2 / C_low to the model's k3'. This was confirmed once in a single-tone ngspice run of the small tank of `tests/test_distortion.py`, made while that test was written and not kept in it.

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

Each admittance is fitted as G(f) + jwC(f) from 0.4 to 4.5 GHz. The drawn core's loads are fitted once, from the runs with every code 0, and are then the same at every setting. The whole filter is then run on the extracted core at the three table settings and at the lowest code, whose every varactor branch is on, and the model is compared with each (`compared.csv` in the run folder). None of these states is in the fit. The 1.0 GHz comparison is the specification's row model_bw_1g0, and the project row model_bw holds the worst of the four within the same 10%. The fitted TANK-to-Xk wiring comes out at 5.9 fF per unit (184 fF for the bank), the load at Xk (well junction and its substrate path with Magic's Xk wiring) at 8.1 fF and 3.1 uS per unit at 1 GHz, and the fixed loads at 269 fF on RFIN (the 80 fF pad included) and 44 fF on TANK (typical model run of 2026-12-23, fitted from the extracted core). The schematic bank carries each switch's substrate path on a ptap1, so the varactor bank's block runs hold it. The project row model_fit holds the largest share of a node's admittance that the fitted loads leave at 5%.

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

The following plot gives the varactors' third-order P1dB estimate, with the three transistor figures of section 4.1 as squares, and the centre-frequency error against setting. The centre error is the peak's distance from the setting's f0 at each corner with the typical table, which is within +3.1% and -4.6%.

![P1dB and centre error](model_p1db_ferror.png)

`make datasheet` runs the model at the five corners and draws these three plots again (`doc/plot_model.py`).

## 7. Layout

The whole on-chip filter is one drawn cell, `pirf`, 393.7 by 189.0 um (0.0744 mm2 of bounding box). The drivers lie along the bottom edge with the code and supply pads, the resistor bank, the coupling block and the varactor bank in a row above them. RFIN and LNA leave on Metal5 at the left edge and VTUNE on Metal3 at the bottom edge. The cell passes the kit's DRC and LVS, and every row of section 4 is judged on its extracted netlist.

![layout](layout.png)

## 8. Not met

The following row is not met and stands in `signoff/pending` with its reason.

| Row | Figure | Reason |
|---|---|---|
| offstate_2g0 | 0.232 to 0.267 mS, extracted core | the LNA stand-in, output block, tuning feed, hold resistors, gate feeds, off units and resistor bank alone take 0.121 mS at tt, over the 0.08 mS budget; three attempts are recorded in doc/failures.md (section 24) |

The substrate paths of the Xk junctions are an estimate (README, section 4). At the resistance of most loss of every junction at once, bw_2g0 reaches 300.0 MHz at ff_cold and f_high 2.043 GHz at ss_hot, against 227.3 MHz and 2.091 GHz at the estimate, and at half the estimate 240.0 MHz and 2.082 GHz (doc/crossings.md). The lowest code reaches 0.960 GHz, so the stretch row of 0.9 GHz is not reached.
