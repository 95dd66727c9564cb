# Stress and compression

Oxide, junction and off-switch stress of the filter core at 1.32 V and 85 C, and input compression at the 1.0, 1.5 and 2.0 GHz table settings. The runs are of the redrawn varactor bank, with units of eight 1.0 um fingers (29.6 ohm of series resistance), switch rows of thirteen 2.3 um fingers and substrate tap strips 10 um or more from the n-wells, and with the settings table `design/table.sp` rebuilt from that core. Every figure below comes from ngspice runs of the extracted core, `build/extracted/pirf_own.spice`, which `make extract` wrote at 09:42 on 2026-12-23 and `signoff/pirf.toml` names. Each run's copy of the core matches it but for comments. In this core every junction on an Xk node, the well of each branch and the drain of its switch, reaches VSS through the substrate network that `layout/extracted.py` solves from the drawn footprints and tap strips. The benches include the board model and the LNA stand-in of `bench/rig.sp`. The runs were made on 2026-12-23.

## 1. Runs

The commands are those of the Makefile's `stress` target, run one by one with `build/venv/bin` first on the PATH, with `-j 3` for the stress run and `-j 2` for the P1dB run in place of `-j 1`. The 1.0 GHz P1dB run is not part of the target. It was added for comparison once the harmonic and crossing runs had finished and cores were free. The following table lists each run, its output folder and its wall time.

| Run | Command | Output folder | Time |
|---|---|---|---|
| configuration | `python3 design/configs.py stress build/stress` | build/stress | 1 s |
| stress | `signoff sim build/stress/pirf_stress.toml stress -j 3 --corner stress_tt,stress_ss,stress_ff --out build/stress/stress` | build/stress/stress | 499 s |
| p1db, 1.5 and 2.0 GHz | `signoff sim build/stress/pirf_stress.toml p1db_1g5 p1db_2g0 -j 2 --corner tt --out build/stress/p1db` | build/stress/p1db | 1055 s |
| p1db, 1.0 GHz | `signoff sim signoff/pirf.toml p1db -j 1 --corner tt --out build/stress/p1db_1g0` | build/stress/p1db_1g0 | 423 s |

The stress run ran beside the harmonic run and the crossing runs, which used one core each. It exited 0, and its one row, `stress_oxide` (at most 1.65 V at every stress corner), was met. The P1dB runs exited 0. Their decks took 10.7 minutes at 1.5 GHz and 17.6 minutes at 2.0 GHz, the latter near its 20-minute limit, and 7.0 minutes at 1.0 GHz. Other users' runs shared the machine during the last part of the 2.0 GHz deck.

## 2. Conditions

The stress corners hold 1.32 V and 85 C with typical resistor, capacitor and HBT models. The following table gives them as the generated configuration `build/stress/pirf_stress.toml` sets them.

| Corner | MOS | Supply | Temperature | Passives |
|---|---|---|---|---|
| stress_tt | tt | 1.32 V | 85 C | typical |
| stress_ss | ss | 1.32 V | 85 C | typical |
| stress_ff | ff | 1.32 V | 85 C | typical |

At each corner `bench/stress.sp` runs one transient per table setting, with -12 dBm available from 50 ohm at the setting's centre frequency, to 64 ns in 5 ps steps, and records every node from 48 to 64 ns. The following table gives the codes of the three settings in the rebuilt table.

| Setting | Row | V4..V0 | R4..R0 | VTUNE |
|---|---|---|---|---|
| 1.0 GHz | s00 | 11111 | 11010 | 0.9517 V |
| 1.5 GHz | s15 | 11111 | 01000 | 0.0135 V |
| 2.0 GHz | s30 | 00011 | 00000 | 0.1700 V |

`bench/stress_post.py` takes the devices from the expanded netlist of the run and gives, for each setting:

- oxide: the largest of |Vgs|, |Vgd| and |Vgb| over every MOS of the core, against 1.65 V;
- RFIN: the largest forward bias of a diffusion junction on RFIN;
- Xk: the largest forward bias of the junctions on the varactor nodes Xk, taken for a varactor well against VSS;
- off switch: the largest gate-source voltage of a switch whose gate is held, on average, within half a supply of its body, taken to the lower of its drain and source.

It also compares the peaks of the two halves of the record. The largest change of any peak between them was 0.58 mV (stress_tt, 2.0 GHz setting), under the script's 10 mV limit, so the peaks are settled.

## 3. Stress figures

The following table gives the four figures for each corner and setting from the stress run (build/stress/stress/spec/stress/CORNER/post.log), extracted core.

| Corner | Setting | Peak oxide | Device | RFIN forward | Xk forward (node) | Off-switch Vgs | Device | Oxide under 1.65 V |
|---|---|---|---|---|---|---|---|---|
| stress_tt | 1.0 GHz | 1.4692 V | XM18 | 0.2774 V | 0.0077 V (X0) | 0.2107 V | XM19 | yes |
| stress_tt | 1.5 GHz | 1.5046 V | XM15 | 0.3243 V | 0.0055 V (X0) | 0.2617 V | XM12 | yes |
| stress_tt | 2.0 GHz | 1.3292 V | XM9  | 0.4334 V | 0.2872 V (X4) | 0.3460 V | XM12 | yes |
| stress_ss | 1.0 GHz | 1.4677 V | XM18 | 0.2771 V | 0.0077 V (X0) | 0.2116 V | XM19 | yes |
| stress_ss | 1.5 GHz | 1.5115 V | XM15 | 0.3540 V | 0.0058 V (X0) | 0.2869 V | XM12 | yes |
| stress_ss | 2.0 GHz | 1.3303 V | XM9  | 0.4443 V | 0.3015 V (X4) | 0.3584 V | XM12 | yes |
| stress_ff | 1.0 GHz | 1.4687 V | XM18 | 0.2735 V | 0.0079 V (X4) | 0.2063 V | XM19 | yes |
| stress_ff | 1.5 GHz | 1.4911 V | XM15 | 0.2848 V | 0.0051 V (X0) | 0.2288 V | XM12 | yes |
| stress_ff | 2.0 GHz | 1.3259 V | XM9  | 0.4137 V | 0.2699 V (X4) | 0.3255 V | XM12 | yes |

The devices are named as in the extracted core. The following table says what each one is.

| Device | Function | Size |
|---|---|---|
| XM18 | resistor-bank switch of branch 1, between RFIN and the branch | w 5.44 um, l 0.13 um |
| XM15 | resistor-bank switch of branch 3, between RFIN and the branch | w 3.9 um, l 0.13 um |
| XM19 | resistor-bank switch of branch 2, between RFIN and the branch | w 4.6 um, l 0.13 um |
| XM12 | resistor-bank switch of branch 4, between RFIN and the branch | w 3.32 um, l 0.13 um |
| XM9  | varactor-bank switch of branch 1, on X1 | 26 fingers of 2.3 um (w 59.8 um), l 0.13 um |

The highest oxide voltage is 1.5115 V, on XM15 at stress_ss and the 1.5 GHz setting, 0.14 V under 1.65 V. The run's `oxide_max_v` is 1.5046 V at stress_tt, 1.5115 V at stress_ss and 1.4911 V at stress_ff. At the 1.0 and 1.5 GHz settings the peak is on a resistor-bank switch that is on. Its gate, fed from its code buffer through an rhigh gate feed (`cells/pirf_drive.sp`), carries part of the RF swing. In the stress_ss records, read again with the functions of `bench/stress_post.py` for this note, the gate of XM18 at the 1.0 GHz setting ranges from 1.146 to 1.468 V, and the gate of XM15 at 1.5 GHz from 1.127 to 1.511 V. Both peaks are gate to body, with the body at VSS. The gate of XM15 stays 1.485 V or less above RFIN, which falls to -0.354 V. At 2.0 GHz every resistor-bank switch is off, and the peak is on XM9, whose gate stays between 1.309 and 1.330 V over X1, held within 5.3 mV of ground.

The RFIN figure is how far RFIN falls below the substrate, which every switch diffusion on RFIN sees alike. It is largest at 2.0 GHz, 0.444 V at stress_ss. The script names the first such diffusion it finds, that of XM12.

The Xk figure is how far the well of a varactor unit falls below VSS. At 1.0 and 1.5 GHz every varactor branch is on, so every Xk node is held at ground and the figure is under 8 mV. At 2.0 GHz branches 2 to 4 are off, and the figure is largest on X4. Note that in this core the substrate under each well and each switch drain is a node of its own (SUBk and SBk), which follows Xk through the junction's capacitance. The well junctions are linear capacitors (CJ0 to CJ4, written by `layout/extracted.py`), so no junction current flows in them, and the switch drains are part of the MOS model with the body on SBk. The voltage across each junction is therefore smaller than the figure against VSS. The following table gives it at the 2.0 GHz setting, read again from the same records for this note. At 1.0 and 1.5 GHz it is under 2 mV at every corner.

| Corner | Xk below VSS | Across a well junction, SUBk to Xk | Across a switch drain, SBk to Xk |
|---|---|---|---|
| stress_tt | 0.2871 V (X4) | 0.0589 V (X2) | 0.1394 V (X3) |
| stress_ss | 0.3015 V (X4) | 0.0697 V (X2) | 0.1500 V (X2) |
| stress_ff | 0.2698 V (X4) | 0.0461 V (X2) | 0.1285 V (X4) |

## 4. Compression

The following table gives the input 1 dB compression point at the typical corner (tt, 1.2 V, 27 C) from the P1dB runs, extracted core. The 1.0 GHz figure comes from the project's own p1db bench. The 1.5 and 2.0 GHz figures come from copies of it that `design/configs.py` writes with the settings and source frequency of rows s15 and s30. Each sweep has 24 source levels from -30 to +10 dBm.

| Setting | P1dB | Gain at -30 dBm | Run, output folder |
|---|---|---|---|
| 1.0 GHz (comparison) | -2.544 dBm | 9.297 dB | p1db, build/stress/p1db_1g0 |
| 1.5 GHz | -9.550 dBm | 12.555 dB | p1db_1g5, build/stress/p1db |
| 2.0 GHz | withdrawn | withdrawn | p1db_2g0, build/stress/p1db |

The 2.0 GHz figures are withdrawn: the copy keeps the deck's 20 ps time step, too coarse for that tone (the datasheet, section 4.1).

`bench/p1db_post.py` measures the fall of 1 dB from the gain at -30 dBm. At 1.0 GHz the gain rises by 0.04 dB before it falls, and at 1.5 GHz it does not rise. The 1.0 GHz run also judged the project's rows, p1db_1g0 (at least -12 dBm) and its stretch (at least -6 dBm), and both were met.

## 5. Not run

The stress runs were made at the three stress corners alone and the P1dB runs at tt alone. No stress run was made at another drive level or at a setting other than s00, s15 and s30.
