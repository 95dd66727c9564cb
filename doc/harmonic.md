# Blocker second harmonic

A blocker at half the wanted frequency passes the filter's nonlinear devices, the MOS varactors at TANK in the first place, and its second harmonic is made inside the filter, after the selectivity that keeps the blocker itself away from the LNA. The harmonic falls on the wanted channel and cannot be filtered out. This record gives its level at the LNA gate for a 0.75 GHz blocker at the 1.5 GHz table setting, from ngspice runs of the extracted core, `build/extracted/pirf_own.spice`, which `make extract` wrote at 01:15 on 2026-12-23 and `signoff/pirf.toml` names. The run's copy of the core matches it but for comments. The GDS in `build/gds` was written again at 03:30 and was not extracted again for this run. The bench includes the board model and the LNA stand-in of `bench/rig.sp`, so the stand-in's gate is part of the load in every figure. The runs were made on 2026-12-23.

## 1. Runs

The following table lists the runs, their output folders and their run times. No two of them ran at the same time.

| Run | Command | Output folder | Time |
|---|---|---|---|
| configuration | `build/venv/bin/python3 design/configs.py harmonic build/harmonic` (first line of `make harmonic`) | build/harmonic | under 1 s |
| harmonic | `signoff sim build/harmonic/pirf_harmonic.toml harmonic -j 1 --corner tt --samples 0 --out build/harmonic/harmonic` (in `make harmonic`) | build/harmonic/harmonic | 748 s for the whole target |
| settling probe | `ngspice -b run.sp`, a copy of the bench with the 0 dBm blocker alone for 250 ns | build/harmonic/probe_settle | 1404 s |

`make harmonic` exited 0. Its three transients took 3.7 minutes (blocker at -15 dBm, with the netlist read and the operating point), 4.5 minutes (blocker at 0 dBm) and 4.2 minutes (wanted tone), well inside the bench's 30-minute limit. The settling probe was made before the target, to choose the record. It carries the model libraries and options that `signoff sim` writes for tt and includes the extracted core directly.

## 2. Conditions

The following table gives the conditions of the harmonic run as `bench/harmonic.sp` and the generated configuration `build/harmonic/pirf_harmonic.toml` set them.

| Item | Value |
|---|---|
| corner | tt, 1.20 V, 27 C, typical passives |
| setting | s15 of the settings table (1.5 GHz), held from the start |
| codes | V4..V0 = 11010, R4..R0 = 10000, VTUNE 0.0514 V |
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
| harmonic at the LNA gate | h2_lna_*_dbv | -61.278 dBV | -31.503 dBV |
| harmonic referred to the input | h2_in_*_dbm | -64.053 dBm | -34.277 dBm |
| harmonic to the -30 dBm wanted tone | h2_rel_*_db | -34.053 dB | -4.277 dB |
| blocker at the LNA gate | blocker_lna_*_dbv | -27.669 dBV | -12.660 dBV |
| change of the harmonic between the record's halves | h2_drift_*_db | 0.000 dB | 0.000 dB |

The wanted tone's gain at 1.5 GHz (wanted_gain_db) is 12.774 dB. The same run printed lna_ma = 1.9784 mA and tank_settle_mv = -0.00071 mV, the offset of TANK from VTUNE at the tone start. Because the codes are held from the start, the operating point already is the settled bias, and the quiet wait was kept only to start the tones as the main bench does.

The harmonic rises by 29.78 dB for the 15 dB step of the blocker, 1.985 dB per dB, close to the 2 dB per dB of a second-order product. At 0 dBm the harmonic at the gate is 18.8 dB under the blocker there and 4.3 dB under the -30 dBm wanted tone. The lower level is the out-of-band blocking level that the main bench applies (3GPP TS 36.101, section 7.6.2). No row of the specification holds this figure, so it is recorded without a limit.

The blocker's gain to the gate is -2.67 dB at -15 dBm and -2.66 dB at 0 dBm. Taken with the wanted tone's gain, the -15 dBm figure gives a selectivity of 15.44 dB at 0.75 GHz. This agrees with the main_tt figure of 15.47 dB in the whole sign-off run (PIRF tunable roofing filter, section 5), where the filter is retuned to this setting through the drivers before the tones arrive.

## 4. Settling

The following table gives the harmonic and the mean offset of TANK from VTUNE in 8 ns windows of the settling probe (build/harmonic/probe_settle/probe_0.dat), 0 dBm blocker, measured from the tone start.

| Window | Harmonic at the LNA gate | TANK minus VTUNE |
|---|---|---|
| 0 to 8 ns | -26.881 dBV | -5.345 mV |
| 8 to 16 ns | -31.474 dBV | -0.152 mV |
| 16 to 24 ns | -31.503 dBV | -0.144 mV |
| 32 to 40 ns | -31.503 dBV | -0.141 mV |
| 64 to 72 ns | -31.503 dBV | -0.136 mV |
| 128 to 136 ns | -31.504 dBV | -0.126 mV |
| 240 to 248 ns | -31.505 dBV | -0.110 mV |

The harmonic is within 0.03 dB of its last value in the window from 8 to 16 ns and within 0.002 dB from 16 ns on. The mean offset of TANK falls slowly, from 0.144 to 0.110 mV between 16 and 248 ns, while the harmonic moves by 0.002 dB. The record of the harmonic run, 32 to 48 ns after the tone start, gives the probe's figure of -31.503 dBV.

## 5. Not run

The harmonic was run at tt alone. The other locked corners (ss_hot, ff_cold, ss_cold_cmin, ff_hot_cmax), the stress and crossing corners and mismatch samples were not run, nor any setting but 1.5 GHz and any blocker level but -15 and 0 dBm. The blocker and the wanted tone were not applied together. The filter's share of the harmonic was not separated from that of the LNA stand-in's gate, and no run with a finer time step was made. The square-law slope between the two levels is the only check of the numerical floor.
