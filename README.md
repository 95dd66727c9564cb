# PIRF tunable roofing filter

PIRF is a passive roofing filter for the receive input of a multiband LTE transceiver on IHP SG13G2. It sits between the antenna port and the LNA gate, tunes from 1.0 to 2.0 GHz, and holds its -3 dB bandwidth near 200 MHz at every setting, so that large out-of-band signals are kept out of the LNA. Only passive devices and switches sit in the signal path.

## 1. Block diagram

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
| pirf_varbank | cells/pirf_varbank.sp | five binary branches of one PMOS varactor unit (L = 1.55 um), each Xk switched to VSS and held there by rhigh |
| pirf_couple | cells/pirf_couple.sp | 20 pF input block over a grounded shield, 2 pF block to the LNA, 67 kohm tuning feed |
| pirf_drive | cells/pirf_drive.sp | ten two-inverter buffers, 200 kohm rhigh gate feeds, 4.8 pF of VDD decoupling |
| pirf | cells/pirf.sp | the whole on-chip filter with its estimated wire and plate loads |

## 2. Pins

The pins of the IP are listed in the following table.

| Pin | Direction | Function |
|---|---|---|
| RFIN | analog | junction of both off-chip coils, 0 V DC |
| LNA | analog | to the LNA gate, DC isolated |
| VTUNE | analog | tuning voltage, 0 to 1.2 V, draws no DC current |
| R0..R4 | digital | resistor code, 1 turns a branch on |
| V0..V4 | digital | varactor code, 1 turns a branch on, V4 is the largest |
| VDD, VSS | supply | 1.08 to 1.32 V |

## 3. Operation

A setting is a varactor code, a VTUNE voltage and a resistor code. The 31 settings from 1.0 to 2.0 GHz come from one table made at the typical corner by `design/table.py` and committed as `design/table.sp`. No corner has its own table. A retune settles through the tuning feed in about 11 us to 1 mV.

The passband of every setting, computed from the typical-corner block runs of the schematic that `design/table.py` makes, is shown in the following plot (settings at 1.0, 1.5 and 2.0 GHz in blue).

![passband](doc/passband.png)

## 4. Results

The following table gives each row of the specification as the last whole sign-off run gave it (`signoff run signoff/pirf.toml`, 2026-12-22). Every figure comes from the schematic with estimated wire loads, because the core is not drawn yet. The worst value over the five corners (tt, ss_hot, ff_cold, ss_cold_cmin, ff_hot_cmax) is given with the corner where it occurred, and the margin is its distance from the nearest limit.

| Row | Limit | Worst (schematic) | Corner | Margin |
|---|---|---|---|---|
| tune_low, lowest code | 1.0 GHz or below | 0.946 GHz | ss_cold_cmin | 0.054 GHz |
| tune_high, highest code | 2.0 GHz or above | 2.083 GHz | ff_hot_cmax | 0.083 GHz |
| bw_1g0 | 150 to 250 MHz | 196.5 to 207.5 MHz | ff_cold | 42.5 MHz |
| bw_1g5 | 150 to 250 MHz | 197.1 to 206.0 MHz | ff_cold | 44.0 MHz |
| bw_2g0 | 150 to 250 MHz | 201.2 to 207.1 MHz | ss_cold_cmin | 42.9 MHz |
| gain_1g0 | 5 dB or more | 9.07 dB | ff_cold | 4.07 dB |
| gain_1g5 | 5 dB or more | 12.72 dB | ff_cold | 7.72 dB |
| gain_2g0 | 5 dB or more | 15.07 dB | ff_hot_cmax | 10.07 dB |
| rl_1g0 | 10 dB or more | 18.97 dB | ss_hot | 8.97 dB |
| rl_1g5 | 10 dB or more | 17.49 dB | ss_hot | 7.49 dB |
| rl_2g0 | 10 dB or more | 17.97 dB | ss_hot | 7.97 dB |
| p1db_1g0 | -12 dBm or more | -6.57 dBm | ss_cold_cmin | 5.43 dB |
| bw_sigma_1g0, 30 samples | 12 MHz or less | 0.089 MHz | tt | 11.9 MHz |
| idd_static | 2 uA or less | 0.025 uA | tt | 1.98 uA |
| main_tt, blocker rejection | 10 dB or more | 15.40 dB | tt | 5.40 dB |
| main, blocker rejection | 10 dB or more | 13.90 dB | ff_hot_cmax | 3.90 dB |
| model_bw_1g0 | 10% or less | not measured | | model not built |
| tune_low_stretch | 0.9 GHz or below | 0.946 GHz, missed | ss_cold_cmin | -0.046 GHz |
| p1db_1g0_stretch | -6 dBm or more | -6.57 dBm, missed | ss_cold_cmin | -0.57 dB |

The project adds one row of its own, `offstate_2g0`, which holds the loss at RFIN at 2.0 GHz with every code at 0 to the off-state loss budget of 0.08 mS. It is not met (0.095 mS at tt and 0.082 to 0.123 mS over the corners, schematic, in the same whole run) and stands in `signoff/pending`. Everything not yet met or built is listed there with its reason.

## 5. Use

The set-up needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with venv, make, and `signoff`, the sign-off tool that the project needs. Only a run whose last line is SIGNOFF PASS is signed off. While any row stands in `signoff/pending` the verdict is SIGNOFF OPEN at best.

Two commands do everything on a fresh machine, each making the Python environment in `build/venv` first:

```
make all     # design tables, settings table and passband plot from ngspice runs
make test    # pytest, then signoff run signoff/pirf.toml, whole
```

`make all` rewrites `design/mos.txt`, `design/varactor.txt`, `design/table.sp` and `doc/passband.png`, which are committed. `.ci/run` runs `make test` and prints `signoff/pending` and its own run time. While designing, `signoff sim signoff/pirf.toml BENCH --corner tt` runs one bench at one corner.

The packages come from PyPI: numpy, pytest and matplotlib. scipy and scikit-rf are not installed, because nothing in the project imports them yet.

## 6. Benches

The benches are plain ngspice decks in `bench/`. Each includes `cells/pirf.sp`, the board model (`bench/board.sp`: R-L-R coils with a Q of 30 at 1.41 GHz, 80 fF pad), the LNA stand-in (`bench/lna_standin.sp`: 48 um by 0.13 um sg13_lv NMOS at 2 mA) and the settings table. Code pins, VTUNE and VDD come through source resistances, and stepped pins have 1 ns edges. The benches are listed in the following table.

| Bench | Kind | Figures |
|---|---|---|
| tune | AC, lowest and highest code | f_low_ghz, f_high_ghz |
| ac | AC at the 1.0, 1.5 and 2.0 GHz settings | bw_*_mhz, gain_*_db, rl_*_db |
| p1db | 41 transients, -30 to +10 dBm, 1.0 GHz setting | p1db_dbm (bench/p1db_post.py) |
| idle | transient, codes held | idd_ua |
| main | transient, retune 2.0 to 1.5 GHz through the drivers, 10 us wait, two tones | rejection_db (bench/main_post.py), tank_settle_mv |
| loss | AC at RFIN, every code 0 | g_off_2g0_ms |

## 7. Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | review findings, their fixes and the runs that cover them |
| doc/failures.md | design failures met, with cause and fix |
| design/mos.txt, design/varactor.txt | MOS and varactor tables made by ngspice through design/tables.py |
