# Blocker second harmonic

A blocker at half the wanted frequency passes the filter's nonlinear devices, the MOS varactors at TANK in the first place, and its second harmonic is made inside the filter, after the selectivity that keeps the blocker itself away from the LNA. The harmonic falls on the wanted channel and cannot be filtered out. This record gives its level at the LNA gate for a 0.75 GHz blocker at the 1.5 GHz table setting, from an ngspice run of the extracted core, `build/extracted/pirf_own.spice`, which `make extract` wrote at 09:42 on 2026-12-23 and `signoff/pirf.toml` names. The run's copy of the core matches it but for comments. The run is of the redrawn varactor bank, with units of eight 1.0 um fingers, switch rows of thirteen 2.3 um fingers, substrate tap strips 10 um or more from the n-wells and a substrate network for every junction on an Xk node, and with the settings table `design/table.sp` rebuilt from that core. The bench includes the board model and the LNA stand-in of `bench/rig.sp`, so the stand-in's gate is part of the load in every figure. The run was made on 2026-12-23.

## 1. Runs

The following table lists the runs, their output folders and their wall times. The commands are those of the Makefile's `harmonic` target, run one by one with `build/venv/bin` first on the PATH.

| Run | Command | Output folder | Time |
|---|---|---|---|
| configuration | `python3 design/configs.py harmonic build/harmonic` | build/harmonic | 1 s |
| harmonic | `signoff sim build/harmonic/pirf_harmonic.toml harmonic -j 1 --corner tt --samples 0 --out build/harmonic/harmonic` | build/harmonic/harmonic | 743 s |

The harmonic run exited 0. It ran beside the stress and crossing runs, on one core. Its three transients took 3.9 minutes (blocker at -15 dBm, with the netlist read and the operating point), 4.6 minutes (blocker at 0 dBm) and 4.2 minutes (wanted tone), well inside the bench's 30-minute limit.

## 2. Conditions

The following table gives the conditions of the harmonic run as `bench/harmonic.sp` and the generated configuration `build/harmonic/pirf_harmonic.toml` set them.

| Item | Value |
|---|---|
| corner | tt, 1.20 V, 27 C, typical passives |
| setting | s15 of the settings table (1.5 GHz), held from the start |
| codes | V4..V0 = 11111, R4..R0 = 01000, VTUNE 0.0135 V |
| source | 50 ohm, one tone at a time |
| blocker | 0.75 GHz at -15 dBm and at 0 dBm available |
| wanted tone | 1.5 GHz at -30 dBm available |
| tone start | 10.1 us, after the quiet wait of the main bench |
| record | V(LNA) from 32 to 48 ns after the tone start (12 periods of 0.75 GHz) |
| time step | at most 10 ps from the tone start, method gear, reltol 1e-4 |

`bench/harmonic_post.py` fits the 0.75 and 1.5 GHz tones together to the record and gives the 1.5 GHz amplitude as dBV of the peak voltage. The wanted tone's gain is its gate amplitude over the 10 mV that -30 dBm gives across a matched load, as in the ac bench. The harmonic is referred to the input through that gain, that is, as the available power of a 1.5 GHz tone that gives the same gate amplitude. The script also fits each half of the record alone and fails if the harmonic moves by more than 0.5 dB between them.

## 3. Results

The following table gives the figures of the harmonic run (build/harmonic/harmonic/spec/harmonic/tt/post.log), tt, extracted core.

| Figure | Name | Blocker -15 dBm | Blocker 0 dBm |
|---|---|---|---|
| harmonic at the LNA gate | h2_lna_*_dbv | -60.776 dBV | -31.605 dBV |
| harmonic referred to the input | h2_in_*_dbm | -63.520 dBm | -34.349 dBm |
| harmonic to the -30 dBm wanted tone | h2_rel_*_db | -33.520 dB | -4.349 dB |
| blocker at the LNA gate | blocker_lna_*_dbv | -27.672 dBV | -12.658 dBV |
| change of the harmonic between the record's halves | h2_drift_*_db | 0.000 dB | 0.000 dB |

The wanted tone's gain at 1.5 GHz (wanted_gain_db) is 12.744 dB. The same run printed lna_ma = 1.9784 mA and tank_settle_mv = -0.00016 mV, the offset of TANK from VTUNE at the tone start. Because the codes are held from the start, the operating point already is the settled bias, and the quiet wait was kept only to start the tones as the main bench does.

The harmonic rises by 29.17 dB for the 15 dB step of the blocker, 1.945 dB per dB, close to the 2 dB per dB of a second-order product. At 0 dBm the harmonic at the gate is 18.9 dB under the blocker there and 4.3 dB under the -30 dBm wanted tone. The lower level is the out-of-band blocking level that the main bench applies (3GPP TS 36.101, section 7.6.2). No row of the specification holds this figure, so it is recorded without a limit.

The blocker's gain to the gate is -2.67 dB at -15 dBm and -2.66 dB at 0 dBm. Taken with the wanted tone's gain, the -15 dBm figure gives a selectivity of 15.42 dB at 0.75 GHz.

## 4. Not run

The settling probe that chose the record (the 0 dBm blocker alone for 250 ns) was made on the old bank and was not rerun for the redrawn one. The drift figures of section 3 are the only check that the record has settled. The harmonic was run at tt alone. The other locked corners (ss_hot, ff_cold, ss_cold_cmin, ff_hot_cmax), the stress and crossing corners and mismatch samples were not run, nor any setting but 1.5 GHz and any blocker level but -15 and 0 dBm. The blocker and the wanted tone were not applied together. The filter's share of the harmonic was not separated from that of the LNA stand-in's gate, and no run with a finer time step was made. The square-law slope between the two levels is the only check of the numerical floor.
