# Stress and compression

Oxide, junction and off-switch stress of the filter core at 1.32 V and 85 C, and input compression at the 1.5 and 2.0 GHz table settings. Every figure below comes from ngspice runs of the extracted core, `build/extracted/pirf_own.spice` (written by `make extract` at 01:15 on 2026-12-23 and named by `signoff/pirf.toml`; each run's copy of the core matches it but for comments). The GDS was written again at 01:45 after a change to the block scripts that left every shape and label in place (a shape-by-shape comparison of the two GDS files), and it was not extracted again for these runs. The benches include the board model and the LNA stand-in of `bench/rig.sp`. The runs were made on 2026-12-23.

## 1. Runs

The commands are those of the Makefile's `stress` target, run one by one with `-j 3` in place of `-j 1` and with `build/venv/bin` first on the PATH, as the Makefile sets it. The 1.0 GHz P1dB run is not part of the target; it was added for comparison. The following table lists each run, its output folder and its run time.

| Run | Command | Output folder | Time |
|---|---|---|---|
| configuration | `build/venv/bin/python3 design/configs.py stress build/stress` | build/stress | under 1 s |
| stress | `signoff sim build/stress/pirf_stress.toml stress -j 3 --corner stress_tt,stress_ss,stress_ff --out build/stress/stress` | build/stress/stress | 548 s |
| p1db, 1.5 and 2.0 GHz | `signoff sim build/stress/pirf_stress.toml p1db_1g5 p1db_2g0 -j 3 --corner tt --out build/stress/p1db` | build/stress/p1db | 999 s |
| p1db, 1.0 GHz | `signoff sim signoff/pirf.toml p1db -j 1 --corner tt --out build/stress/p1db_1g0` | build/stress/p1db_1g0 | 422 s |

`design/configs.py` was changed before these runs to copy the project's `[[cell]]` entry into the generated configuration; without it `signoff sim` stopped with "pirf has no schematic" before any deck ran. The stress run exited 0: its one row, `stress_oxide` (at most 1.65 V at every stress corner), was met. The two P1dB runs exited 0. Their three decks ran side by side: the 1.0 GHz deck took 7.0 minutes, the 1.5 GHz deck 10.7 minutes and the 2.0 GHz deck 16.6 minutes, near its 20-minute limit. In the 2.0 GHz deck a level took about 20 s at the bottom of the sweep and 70 to 85 s at the top four levels; why the 2.0 GHz deck is slower than the 1.0 GHz one was not looked into.

## 2. Conditions

The stress corners hold 1.32 V and 85 C with typical resistor, capacitor and HBT models. The following table gives them as the generated configuration `build/stress/pirf_stress.toml` sets them.

| Corner | MOS | Supply | Temperature | Passives |
|---|---|---|---|---|
| stress_tt | tt | 1.32 V | 85 C | typical |
| stress_ss | ss | 1.32 V | 85 C | typical |
| stress_ff | ff | 1.32 V | 85 C | typical |

At each corner `bench/stress.sp` runs one transient per table setting (1.0, 1.5 and 2.0 GHz, rows s00, s15 and s30 of `design/table.sp`), with -12 dBm available from 50 ohm at the setting's centre frequency, to 64 ns in 5 ps steps, and records every node from 48 to 64 ns. `bench/stress_post.py` takes the devices from the expanded netlist of that run and gives, for each setting:

- oxide: the largest of |Vgs|, |Vgd| and |Vgb| over every MOS of the core, against 1.65 V;
- RFIN: the largest forward bias of a diffusion junction on RFIN;
- Xk: the largest forward bias of the junctions on the varactor nodes Xk, that is the bank-switch diffusions on them and the wells of the varactor units on them;
- off switch: the largest gate-source voltage of a switch whose gate is held, on average, within half a supply of its body, taken to the lower of its drain and source.

It also compares the peaks of the two halves of the record. The largest change of any peak between them was 1.74 mV (stress_tt, 2.0 GHz setting), under the script's 10 mV limit, so the peaks are settled.

## 3. Stress figures

The following table gives the four figures for each corner and setting from the stress run (build/stress/stress/spec/stress/CORNER/post.log), extracted core.

| Corner | Setting | Peak oxide | Device | RFIN forward | Xk forward (node) | Off-switch Vgs | Device | Oxide under 1.65 V |
|---|---|---|---|---|---|---|---|---|
| stress_tt | 1.0 GHz | 1.4799 V | XM44 | 0.2770 V | 0.1877 V (X0) | 0.2259 V | XM18 | yes |
| stress_tt | 1.5 GHz | 1.4970 V | XM18 | 0.3490 V | 0.2089 V (X2) | 0.2723 V | XM21 | yes |
| stress_tt | 2.0 GHz | 1.3332 V | XM3 | 0.3944 V | 0.2517 V (X3) | 0.3163 V | XM18 | yes |
| stress_ss | 1.0 GHz | 1.4784 V | XM44 | 0.2766 V | 0.1898 V (X0) | 0.2265 V | XM18 | yes |
| stress_ss | 1.5 GHz | 1.5105 V | XM18 | 0.3705 V | 0.2306 V (X2) | 0.2906 V | XM21 | yes |
| stress_ss | 2.0 GHz | 1.3342 V | XM3 | 0.3984 V | 0.2746 V (X4) | 0.3223 V | XM18 | yes |
| stress_ff | 1.0 GHz | 1.4792 V | XM44 | 0.2735 V | 0.1779 V (X0) | 0.2216 V | XM18 | yes |
| stress_ff | 1.5 GHz | 1.4856 V | XM18 | 0.3146 V | 0.1769 V (X2) | 0.2438 V | XM21 | yes |
| stress_ff | 2.0 GHz | 1.3303 V | XM3 | 0.3844 V | 0.2272 V (X3) | 0.3045 V | XM18 | yes |

The devices are named as in the extracted core. The following table says what each one is.

| Device | Function | Size |
|---|---|---|
| XM44 | resistor-bank switch of branch 0, between RFIN and the branch | w 6.42 um, l 0.13 um |
| XM18 | resistor-bank switch of branch 4, between RFIN and the branch | w 3.32 um, l 0.13 um |
| XM21 | resistor-bank switch of branch 3, between RFIN and the branch | w 3.9 um, l 0.13 um |
| XM3 | varactor-bank switch of branch 1, on X1 | w 50.6 um, l 0.13 um |

The highest oxide voltage is 1.5105 V, on XM18 at stress_ss and the 1.5 GHz setting, 0.14 V under 1.65 V; the run's `oxide_max_v` is 1.4970 V at stress_tt, 1.5105 V at stress_ss and 1.4856 V at stress_ff. In each case the peak is on a switch that is on. Its gate, fed from its code buffer through an rhigh gate feed (`cells/pirf_drive.sp`), carries part of the RF swing. In the stress_ss records (read again with the functions of `bench/stress_post.py` for this note), the gate of XM44 at the 1.0 GHz setting ranges from 1.135 to 1.478 V, and its peak of 1.4784 V is gate to body; at 1.5 GHz the gate of XM18 reaches 1.496 V while RFIN falls to -0.370 V, and its peak of 1.5105 V is gate to source, the RFIN side. At 2.0 GHz every resistor-bank switch is off, and the peak is on XM3, whose gate stays between 1.305 and 1.334 V over a node held at ground. The RFIN figure is how far RFIN falls below the substrate, which every switch diffusion on RFIN sees alike; the script names the first such diffusion it finds, that of XM18. The Xk figure is the largest over the five Xk nodes, named in the table; on that node the diffusion of its bank switch and the well of a varactor unit on it (W0_0, W2_0, W3_0 or W4_0) reach the same peak to the printed millivolt. It is largest on a node whose branch is off, since an on switch holds its node at ground. In the extracted core the well-to-substrate junctions of the varactor wells are linear capacitors (CJ0 to CJ4, written by `layout/extracted.py`), so the figure is the voltage across them and no junction current flows in these runs; the switch diffusions are part of the MOS model.

## 4. Compression

The following table gives the input 1 dB compression point at the typical corner (tt, 1.2 V, 27 C) from the P1dB runs, extracted core. The 1.0 GHz figure comes from the project's own p1db bench; the 1.5 and 2.0 GHz figures come from copies of it that `design/configs.py` writes with the settings and source frequency of rows s15 and s30. Each sweep has 24 source levels from -30 to +10 dBm.

| Setting | P1dB | Gain at -30 dBm | Run, output folder |
|---|---|---|---|
| 1.0 GHz (comparison) | -2.24 dBm | 9.29 dB | p1db, build/stress/p1db_1g0 |
| 1.5 GHz | -8.36 dBm | 12.59 dB | p1db_1g5, build/stress/p1db |
| 2.0 GHz | -4.87 dBm | 12.81 dB | p1db_2g0, build/stress/p1db |

`bench/p1db_post.py` measures the fall of 1 dB from the gain at -30 dBm. At the 2.0 GHz setting the gain first rises, to 13.17 dB at -12 and -11 dBm, before it falls. Measured from that peak instead, the same sweep falls by 1 dB near -5.9 dBm; this figure was interpolated from the per-level gains of the same run's records, not printed by the post script. At 1.0 and 1.5 GHz the gain rises by 0.03 dB or less before it falls.
