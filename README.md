# PIRF tunable roofing filters

PIRF is a tunable passive roofing filter IP for the receive input of a multiband LTE transceiver on IHP SG13G2. It sits between the antenna port and the LNA gate and holds its -3 dB bandwidth near 200 MHz at every setting, so that large out-of-band signals are kept out of the LNA. Only passive devices and switches sit in the signal path. It comes as two products built on one drawn core, `pirf`.

| Product | Cell | Band | Settings | Coil pairs |
|---|---|---|---|---|
| PIRF | pirf | 1.0 to 2.0 GHz | 31 | one (22 nH series, 10 nH shunt) |
| PIRF2 | pirf2 | 0.70 to 1.40 GHz (band A) and 1.40 to 2.70 GHz (band B) | 22 and 40 | one a band, each on its own core |

The datasheet of both is `doc/datasheet.md`.

## 1. Block diagrams

### 1.1 PIRF

A 50 ohm source drives an off-chip 22 nH series coil, which meets an off-chip 10 nH shunt coil at the RFIN pad. The series coil steps the source up roughly as frequency squared, which holds match and bandwidth to first order. The on-chip resistor bank trims the tank's loss at each setting, and the varactor bank, behind a 20 pF DC block, sets the frequency.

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

The blocks are listed in the following table.

| Block | File | Contents |
|---|---|---|
| pirf_rbank | cells/pirf_rbank.sp | five rsil branches, R = 3.09 kohm and a = 1.18 with their sg13_lv NMOS switches on RFIN |
| pirf_varbank | cells/pirf_varbank.sp | five binary branches of one PMOS varactor unit (eight 1.0 um fingers, L = 1.55 um), each Xk switched to VSS by an NMOS of thirteen-finger rows and held there by rhigh |
| pirf_couple | cells/pirf_couple.sp | 20 pF input block over a grounded shield, 2 pF block to the LNA, 67 kohm tuning feed |
| pirf_drive | cells/pirf_drive.sp | ten two-inverter buffers, 200 kohm rhigh gate feeds, 4.8 pF of VDD decoupling |
| pirf | cells/pirf.sp | the whole on-chip filter, drawn as one cell by layout/pirf.py |

### 1.2 PIRF2

PIRF2 is two copies of the drawn core, each hard-wired to its own off-chip coil pair at its own RF pin and feeding its own LNA input. A switch in the shunt coil's path would carry the tank's current, so the coils are never switched. A multiband LNA takes one input device a band and picks the band by biasing one of them. The code pins, VTUNE and the supplies are shared, and the idle core follows the codes. The idle core's RF pin sees its own coil pair and its antenna port at rest (50 ohm), and its LNA pin an unbiased input device.

```
 50R  Ls_A        RFA                                  LNAA
 src --^^^^--+-----o---[ pirf core A ]-----------------o  LNA input A
           Lp_A                 |  R[4:0] V[4:0] VTUNE VDD VSS (shared)
 50R  Ls_B        RFB           |                      LNAB
 src --^^^^--+-----o---[ pirf core B ]-----------------o  LNA input B
           Lp_B
```

The coil pairs are given in the following table. Each coil is the benches' R-L-R model with a Q of 30 at its band's geometric centre, and each RF pin carries the 80 fF pad.

| Band | Ls | Lp | Leff | Coil Q peak | 50 ohm share, Rs Leff / (2 pi Ls^2) |
|---|---|---|---|---|---|
| single band | 22 nH | 10 nH | 6.88 nH | 1.414 GHz | 113 MHz |
| A | 31 nH | 24.5 nH | 13.7 nH | 0.990 GHz | 113 MHz |
| B | 18.1 nH | 4.81 nH | 3.80 nH | 1.944 GHz | 92 MHz |

## 2. Pins

The pins of PIRF are listed in the following table.

| Pin | Direction | Function |
|---|---|---|
| RFIN | analog | junction of both off-chip coils, 0 V DC |
| LNA | analog | to the LNA gate, DC isolated |
| VTUNE | analog | tuning voltage, 0 V to the lower of 1.2 V and VDD, draws no DC current |
| R0..R4 | digital | resistor code, 1 turns a branch on |
| V0..V4 | digital | varactor code, 1 turns a branch on, V4 is the largest |
| VDD, VSS | supply | 1.08 to 1.32 V |

PIRF2 has the pins of the following table. Its code pins, VTUNE and supplies are those of PIRF and reach both cores.

| Pin | Direction | Function |
|---|---|---|
| RFA, RFB | analog | junction of band A's and band B's coil pair, 0 V DC |
| LNAA, LNAB | analog | to the LNA input of band A and of band B, DC isolated |
| VTUNE, R0..R4, V0..V4, VDD, VSS | as PIRF | shared by both cores |

## 3. Operation

A setting is a varactor code, a VTUNE voltage and a resistor code. The 31 settings from 1.0 to 2.0 GHz come from one table made at the typical corner by `design/table.py` from block runs of the extracted core, and committed as `design/table.sp`. No corner has its own table. A retune settles through the tuning feed in about 11 us to 1 mV.

The passband of every setting, computed from the typical-corner block runs of the extracted core that `design/table.py` makes, is shown in the following plot (settings at 1.0, 1.5 and 2.0 GHz in blue).

![passband](doc/passband.png)

PIRF2's settings come from one table a band, each made at the typical corner by `design/table.py --band a` or `--band b` from a block run of the extracted core on that band's board, and committed as `design/table_a.sp` (22 settings, a00 to a21, 0.70 to 1.40 GHz) and `design/table_b.sp` (40 settings, b00 to b39, 1.40 to 2.70 GHz), both 33.3 MHz apart. The band's middle rows are taken at the setting just above the middle frequency, a11 (1.067 GHz) and b20 (2.067 GHz), because 1.05 and 2.05 GHz fall between two settings. The passband of every setting of both bands is shown in the following plot.

![passband of both bands](doc/passband2.png)

## 4. Layout

The whole on-chip filter is one drawn cell, `pirf`, 393.7 by 189.0 um (0.0744 mm2 of bounding box). `layout/pirf.py` draws the top cell and its wiring, and places the four blocks that `layout/rbank.py`, `layout/couple.py`, `layout/varbank.py` and `layout/drive.py` draw, each device made from the kit's KLayout PCells. The drivers lie along the bottom edge with their code and supply pads. A 16 um channel above them carries the ten gate lines up to the row of the resistor bank, the coupling block and the varactor bank. RFIN and LNA leave on Metal5 at the left edge, and VTUNE on Metal3 at the bottom edge.

![layout](doc/layout.png)

The extracted netlist that every row is judged on is the project's own, written by `layout/extracted.py` from Magic's extraction (`signoff extract`). The parasitics are carried as follows.

| Parasitic | Source |
|---|---|
| wiring capacitance of every net, plate and shield | extracted by Magic |
| wiring over bare substrate (RFIN, TANK, LNA, Xk) | shielded where it was cheap: a grounded Metal1 shield reaches 9 um past the input block's plates, fills both gaps beside the coupling block, runs under the RFIN line above the output block's ring, and covers the empty space above the resistor bank and the coupling block and the channel under the resistor bank. The rest (16.1 fF on RFIN, 15.8 fF on TANK, 7.2 fF on LNA, none on Xk, as `make extract` prints them) is computed from the GDS by layout/wiring.py with the kit's Magic coefficients, taken out of Magic's capacitance to VSS and written to a node of its own, with its path from the same epitaxial-sheet solve as the junctions, in build/extracted/pirf_wired.spice. The signed-off netlist, pirf_own.spice, keeps that rest on VSS as Magic writes it, because with the paths the 1.5 GHz trim falls to 0.151 mS, under its 0.2 mS budget (doc/failures.md, section 33), and the item stands open in signoff/pending |
| fingers of a drawn transistor | merged into one device, as drawn |
| varactor unit's well and gate resistance (29.6 ohm) | computed from the drawn unit by layout/varbank.py |
| Xk well junction | computed from the drawn well (isolation-box figures), beside Magic's wiring on Xk, which stays because the kit's extraction rules give the n-well no capacitance |
| substrate paths of every Xk junction (wells and switch bodies) | one network from layout/extracted.py: the 3.75 um epitaxial layer of 20 ohm cm solved as a sheet on a 0.5 um grid over the drawn footprints and tap strips (each junction's own path with even injection, and the couplings between all ten), in parallel with a spreading path into the 50 ohm cm substrate, each element with its dielectric capacitance |
| output block's substrate branch | the kit's cap_rfcmim model |
| wiring resistance | not extracted |

The extracted wiring (219 fF at RFIN and 260 fF at TANK, as `make extract` prints them) is written as fixed capacitors and does not follow the cap corner, so the project row `tune_high_wiring` holds f_high at the two corners with cap wcs (ss_hot and ff_hot_cmax) 3.7% above 2.0 GHz. That was the effect of 10% more wiring when TANK carried 412 fF, and it now covers about 13%. The substrate estimate is no kit model. `make crossings` sweeps it, the wiring's paths with the junctions', from half to twice, at the resistance of most loss of each junction, and with the n-well sheet resistance (assumed 1 kohm/sq) at half and twice with an assumed +3000 ppm/K, and `doc/crossings.md` records the figures. The schematic carries each switch's substrate path on a ptap1 (a wire in LVS), and `layout/extracted.py` stops when those values or the unit's tap differ from the drawing by more than 1%. The bare part follows Magic's fringe rule within its 8 um halo and carries each fringe on past it, to 40 um, where Magic books the rest to the substrate whatever lies there. Magic's own split on the drawn core (a copy whose substrate taps had lost their p+ implant, so that the substrate was a net of its own) puts 28.0 fF of RFIN and 27.8 fF of TANK over the substrate, because the shield beyond the halo does not count there. `layout/extracted.py` also stops when the bare part of a net exceeds Magic's capacitance from that net to VSS, and `--no-wiring-paths` leaves the wiring's capacitance on VSS as Magic writes it, for loss runs with and without the paths. `make unitq` prints the varactor unit's Q at 1 and 2 GHz on the schematic and on the extracted netlist. Both carry the same computed series resistance, so they agree to 0.02% (Q of 40 at 1 GHz and 20 at 2 GHz at VTUNE 1.2 V, tt).

The wiring's substrate paths load RFIN as given in the following table, from the loss bench (every code 0, VTUNE 0, extracted core, `signoff sim` at each corner) and a copy of it at 2.7 GHz, with the own netlist written with and without `--no-wiring-paths`, on the drawing before the last shield. On this release's drawing the loss bench gives 0.223 mS without and 0.304 mS with the paths at 2.0 GHz at tt (2026-12-25, at 7132d27); the other rows were not rerun.

| Frequency | Corner | Without the paths (mS) | With the paths (mS) |
|---|---|---|---|
| 2.0 GHz | tt | 0.240 | 0.321 |
| 2.0 GHz | ff_hot_cmax | 0.266 | 0.348 |
| 2.7 GHz | tt | 0.287 | 0.396 |
| 2.7 GHz | ff_hot_cmax | 0.310 | 0.420 |

With the paths the tune and ac benches on the extracted core give bw_2g0 of 240.5 MHz at tt, 240.2 MHz at ss_hot and 242.9 MHz at ff_hot_cmax, and f_high of 2.103 GHz at tt and 2.088 GHz at ss_hot, on the settings table made before the shield was extended. Without the extended shield the same paths gave 0.443 mS at 2.0 GHz at tt and bw_2g0 of 267.0 MHz. With Magic's own cut at 8 um (25.6 fF on RFIN and 28.8 fF on TANK over bare substrate) the drawn core gives 0.405 mS at 2.0 GHz at tt and bw_2g0 of 257.9 MHz, so the row rests on the fringe being carried past the halo.

The two-band filter's top cell, `pirf2` (cells/pirf2.sp), is drawn by `layout/pirf2.py` from two instances of the core, 393.7 by 384.0 um (0.1512 mm2). Core A is mirrored in y at the bottom and core B sits above it as drawn, so that the code, supply and VTUNE pads of both cores face each other across a 6 um channel. One Metal3 strap joins each pair of pads and carries the top cell's pin in the channel. RFA and LNAA leave core A on Metal5 at the left edge, and RFB and LNAB leave core B. The RF wiring of each core lies at the far side of its own core, about 250 um from the other core's. `signoff/pirf2_top.toml` holds the top to DRC and LVS and to two rows: its area within two cores' area and 10% (163700 um2), and the static current of both cores together, on Magic's extraction of the top, to the specification's 2 uA. A planted fault leaves the V2 strap to core B open (tests/cases/fault_strap_open.patch), and LVS catches it.

![top](doc/layout2.png)

## 5. Results

### 5.1 PIRF

The following table gives each row of the single band as the whole sign-off run in `.ci/run` gave it on 2026-12-25 (`signoff run signoff/pirf.toml`, on a clean clone at commit 7132d27, empty HOME). Every transistor figure comes from the extracted core, the project's own netlist of the drawn cell without the wiring's substrate paths (section 4). model_bw_1g0, model_bw and model_fit compare the model, built from block runs of the schematic blocks and of the extracted core, with the extracted core's whole-filter AC. The worst value over the five corners (tt, ss_hot, ff_cold, ss_cold_cmin, ff_hot_cmax) is given with the corner where it occurred, and the margin is its distance from the nearest limit. bw_sigma_1g0, idd_static and main_tt are judged at tt alone. offstate_2g0, tune_high_wiring, model_bw and model_fit are the project's own rows.

| Row | Limit | Worst (extracted core) | Corner | Margin | Met |
|---|---|---|---|---|---|
| tune_low | 1 GHz or less | 0.958701 GHz | ss_cold_cmin | 0.0413 GHz | yes |
| tune_high | 2 GHz or more | 2.08144 GHz | ss_hot | 0.0814 GHz | yes |
| bw_1g0 | 150 to 250 MHz | 196.24 to 206.6 MHz | ff_cold | 43.4 MHz | yes |
| bw_1g5 | 150 to 250 MHz | 198.69 to 203.52 MHz | ff_cold | 46.5 MHz | yes |
| bw_2g0 | 150 to 250 MHz | 222.14 to 224.79 MHz | ff_hot_cmax | 25.2 MHz | yes |
| gain_1g0 | 5 dB or more | 9.0722 dB | ff_cold | 4.07 dB | yes |
| gain_1g5 | 5 dB or more | 12.6997 dB | ff_cold | 7.7 dB | yes |
| gain_2g0 | 5 dB or more | 14.3725 dB | ff_hot_cmax | 9.37 dB | yes |
| rl_1g0 | 10 dB or more | 18.7494 dB | ss_hot | 8.75 dB | yes |
| rl_1g5 | 10 dB or more | 17.8395 dB | ss_hot | 7.84 dB | yes |
| rl_2g0 | 10 dB or more | 23.7041 dB | ss_cold_cmin | 13.7 dB | yes |
| p1db_1g0 | -12 dBm or more | -4.465 dBm | ss_cold_cmin | 7.54 dBm | yes |
| bw_sigma_1g0 | 12 MHz or less | 0.07346 MHz | tt | 11.9 MHz | yes |
| idd_static | 2 uA or less | 0.0305582 uA | tt | 1.97 uA | yes |
| main_tt | 10 dB or more | 15.466 dB | tt | 5.47 dB | yes |
| main | 10 dB or more | 15.066 dB | ff_hot_cmax | 5.07 dB | yes |
| model_bw_1g0 | 10 % or less | 0.12433 % | ff_hot_cmax | 9.88 % | yes |
| offstate_2g0 | 0.08 mS or less | 0.248891 mS | ff_hot_cmax | -0.169 mS | no |
| tune_high_wiring | 2.075 GHz or more | 2.08144 GHz | ss_hot | 0.00644 GHz | yes |
| model_bw | 10 % or less | 0.66756 % | ss_hot | 9.33 % | yes |
| model_fit | 5 % or less | 0.233942 % | ff_hot_cmax | 4.77 % | yes |

The stretch rows are tune_low_stretch (0.959 GHz at ss_cold_cmin against 0.9 GHz, missed) and p1db_1g0_stretch (-4.46 dBm against -6 dBm, met). offstate_2g0 is not met and is shown out of reach in doc/failures.md (sections 24 and 28). A planted fault in the varactor unit's schematic resistance (tests/cases/fault_well_path.patch) is caught by model_bw. The drawn core alone passes DRC, LVS, extraction, its own row (tune_high_core) and both planted faults in `signoff run signoff/pirf_core.toml` (SIGNOFF PASS in the same CI run).

### 5.2 PIRF2

The following table gives each row of PIRF2 from `signoff run signoff/pirf2.toml` in the same CI run (SIGNOFF PASS), with both cores as the extracted core. Every row is the project's own. main_a, main_b, idd_static and bw_sigma_a0g70 are judged at tt, and the wiring rooms at ss_hot and ff_hot_cmax. The middle rows a1g05 and b2g05 are taken at a11 (1.067 GHz) and b20 (2.067 GHz).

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

Band B's 2.70 GHz setting meets its limits at 237.1 to 239.1 MHz and 12.3 to 12.5 dB, over the 230 MHz aimed at, with 11 MHz of room to 250 MHz (doc/failures.md, sections 26 to 28 and 34). The drawn top passes DRC, LVS, its area row and its static-current row in `signoff run signoff/pirf2_top.toml` (SIGNOFF PASS), and its planted open strap is caught by LVS.

The whole CI run took 1186 s on 8 cores, and pytest passed 213 tests. Everything not yet met or built is listed in `signoff/pending` with its reason.

## 6. Use

The set-up needs ngspice, Magic, Netgen and KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with venv, make, patch, and `signoff`, the sign-off tool that the project needs. Only a run whose last line is SIGNOFF PASS is signed off. While any row stands in `signoff/pending` the verdict is SIGNOFF OPEN at best.

Two commands do everything on a fresh machine, each making the Python environment in `build/venv` first:

```
make all     # design tables, the three settings tables from the extracted core, passband plots
make test    # GDS, extraction, unit Q, pytest, then the four sign-off runs, whole
```

`make all` draws and extracts the core first, and rewrites `design/mos.txt`, `design/varactor.txt`, `design/table.sp`, `design/table_a.sp`, `design/table_b.sp`, `doc/passband.png` and `doc/passband2.png`, which are committed. `make test` writes `build/gds/pirf.gds` and `build/extracted/pirf_own.spice` from source, then runs `signoff run signoff/pirf_core.toml` (DRC, LVS and extraction of the drawn core, its own row and the two planted faults), `signoff run signoff/pirf2_top.toml` (DRC and LVS of the two-band top, its two rows and its planted fault) `signoff run signoff/pirf.toml` (every row of the specification on the extracted core at all five corners) and `signoff run signoff/pirf2.toml` (every row of PIRF2, both cores as the extracted core, at all five corners). `.ci/run` runs `make test` and prints `signoff/pending` and its own run time. While designing, `signoff sim signoff/pirf.toml BENCH --corner tt` runs one bench at one corner, and `make gds`, `make extract` and `make unitq` run those steps alone. `make stress`, `make crossings` and `make harmonic` run outside CI and are recorded in `doc/stress.md`, `doc/crossings.md` and `doc/harmonic.md`. `make model` runs the model benches of both products at the five corners, `make datasheet` draws the datasheet's model plots from those runs (`doc/plot_model.py`), and `make touchstone` collects one Touchstone file per setting, band and corner in `build/touchstone`, which is not committed. `make gds` also writes `build/gds/pirf2.gds`, and `doc/plot_layout.py`, run with the Python that has the klayout module, redraws `doc/layout.png` and `doc/layout2.png`.

The packages come from PyPI: numpy, scipy, scikit-rf, pytest, matplotlib and gdstk.

## 7. Benches

The benches are plain ngspice decks in `bench/`. Each includes the filter cell `pirf` (the extracted core in every sign-off run), the board model (`bench/board.sp`: R-L-R coils with a Q of 30 at 1.41 GHz, 80 fF pad), the LNA stand-in (`bench/lna_standin.sp`: 48 um by 0.13 um sg13_lv NMOS held at 2 mA by a current mirror, which every bench prints as lna_ma) and the settings table. Code pins, VTUNE and VDD come through source resistances, and stepped pins have 1 ns edges. The benches are listed in the following table.

| Bench | Kind | Figures |
|---|---|---|
| tune | AC, lowest and highest code | f_low_ghz, f_high_ghz |
| ac | AC at the 1.0, 1.5 and 2.0 GHz settings | bw_*_mhz, gain_*_db, rl_*_db |
| p1db | 24 transients, -30 to +10 dBm, 1 dB steps near the crossing, 1.0 GHz setting | p1db_dbm (bench/p1db_post.py) |
| idle | transient, codes held | idd_ua |
| main | transient, retune 2.0 to 1.5 GHz through the drivers, 10 us wait, wanted tone at -30 dBm and 0.75 GHz blocker at -15 dBm | rejection_db (bench/main_post.py), tank_settle_mv |
| loss | AC at RFIN, every code 0 | g_off_2g0_ms |
| model | command (`python3 -m model.run`): block runs at the corner, the model over the whole code space, and the whole filter's AC at the three table settings and the lowest code, with a wide AC at the three settings for the selectivity check | bw_error_pct, bw_error_max_pct, fit_miss_pct, sel_error_max_db, and the model's figures for the datasheet |
| unitq | AC of one varactor unit, schematic and extracted (`make unitq`) | Q at 1 and 2 GHz |
| stress | transient at three settings, 1.32 V, 85 C, -12 dBm (`make stress`) | peak oxide, junction and off-switch voltages (bench/stress_post.py) |
| mismatch | one of each kit device, sampled (`make crossings`) | spread of each device |
| harmonic | transients at the 1.5 GHz setting, 0.75 GHz blocker at -15 and 0 dBm (`make harmonic`) | second harmonic at the LNA gate, referred to the input (bench/harmonic_post.py) |

The benches of PIRF2 include `cells/pirf2.sp` through one rig, `bench/rig2.sp`, whose parameter `band` picks the source that drives, the LNA stand-in that is biased and the table whose settings apply. The idle core's RF pin sees its own coil pair and a 50 ohm antenna port at rest, and its LNA stand-in is unbiased (`bias=0`, gate at VSS through its feed). signoff/pirf2.toml runs them with KLU, which solves the two extracted cores about ten times faster than the default solver (doc/failures.md, section 31). They are listed in the following table.

| Bench | Kind | Figures |
|---|---|---|
| tune2 | AC, lowest and highest code of each band | f_low_a_ghz, f_high_a_ghz, f_low_b_ghz, f_high_b_ghz |
| ac_a, ac_b | AC at the band's first, middle and last settings | bw_*_mhz, gain_*_db, rl_*_db |
| p1db_a, p1db_b | 22 transients at the band's first setting, 1 dB steps from -14 to +3 dBm | p1db_dbm |
| main_a, main_b | transient, retune from the band's first to its last setting through the drivers, -30 dBm wanted tone at the last setting and -15 dBm blocker an octave below | rejection_db, tank_settle_mv |
| idle2 | transient, codes held, whole product | idd_ua |
| model_a, model_b | command (`python3 -m model.run --band a` or `b`): the model on the band's board against both extracted cores | bw_error_max_pct, sel_error_max_db |
| idle_top | transient on Magic's extraction of the drawn top (signoff/pirf2_top.toml) | idd_ua |

## 8. Documents

The documents are listed in the following table.

| Document | Contents |
|---|---|
| doc/datasheet.md | the datasheet of both products: pins, settings, electrical characteristics, selectivity, model, curves, layout |
| doc/design_review.rst | review findings, their fixes and the runs that cover them |
| doc/failures.md | design failures met, with cause and fix |
| doc/stress.md | oxide and junction stress at three settings, P1dB at 1.5 GHz (the 2.0 GHz figure withdrawn) |
| doc/crossings.md | the shortest benches at the crossings of the ranges, and device mismatch |
| doc/harmonic.md | second harmonic of an octave-below blocker, transistor run at tt |
| design/mos.txt, design/varactor.txt | MOS and varactor tables made by ngspice through design/tables.py |
