* ----------------------------------------------------------------------------
* pirf_rbank.sp    Geometric shunt resistor bank
* ----------------------------------------------------------------------------
.subckt pirf_rbank RFIN RG0 RG1 RG2 RG3 RG4 VSS

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------
* Ron is 3.3% of the branch at tt (655 ohm um) and under 5% at ss_hot, and
* the widths scale as 1/a. RFIN is placed on the inner diffusion strip
* (as < ad), because RFIN sees the source side of all five switches.
XM0 N0 RG0 RFIN VSS sg13_lv_nmos w=6.42u l=0.13u ng=2 as=1.2198p ad=2.1828p ps=7.18u pd=14.20u
XM1 N1 RG1 RFIN VSS sg13_lv_nmos w=5.44u l=0.13u ng=2 as=1.0336p ad=1.8496p ps=6.20u pd=12.24u
XM2 N2 RG2 RFIN VSS sg13_lv_nmos w=4.60u l=0.13u ng=2 as=0.8740p ad=1.5640p ps=5.36u pd=10.56u
XM3 N3 RG3 RFIN VSS sg13_lv_nmos w=3.90u l=0.13u ng=2 as=0.7410p ad=1.3260p ps=4.66u pd=9.16u
XM4 N4 RG4 RFIN VSS sg13_lv_nmos w=3.32u l=0.13u ng=2 as=0.6308p ad=1.1288p ps=4.08u pd=8.00u

* ----------------------------------------------------------------------------
* Branch resistors (R = 3092 ohm, a = 1.18 with the switch, from table.py)
* ----------------------------------------------------------------------------
* Minimum width, because for a fixed value the body capacitance grows with
* width, and an on branch hangs it on RFIN. Each branch is drawn as pieces
* of about 850 ohm joined in Metal1: a longer rsil body is a distributed
* line at 2 GHz, and the kit's model lumps its capacitance at the ends. The
* kit model adds 0.02 um to w and 9 ohm per contact, so a piece of P ohm is
* l = (P - 18) * 0.52 / 7 um long.

* branch 0, 2990 ohm in 4 pieces
XR0A N0  N0A VSS rsil w=0.5u l=54.20u b=0
XR0B N0A N0B VSS rsil w=0.5u l=54.20u b=0
XR0C N0B N0C VSS rsil w=0.5u l=54.20u b=0
XR0D N0C VSS VSS rsil w=0.5u l=54.20u b=0

* branch 1, 3529 ohm in 4 pieces
XR1A N1  N1A VSS rsil w=0.5u l=64.19u b=0
XR1B N1A N1B VSS rsil w=0.5u l=64.19u b=0
XR1C N1B N1C VSS rsil w=0.5u l=64.19u b=0
XR1D N1C VSS VSS rsil w=0.5u l=64.19u b=0

* branch 2, 4163 ohm in 5 pieces
XR2A N2  N2A VSS rsil w=0.5u l=60.52u b=0
XR2B N2A N2B VSS rsil w=0.5u l=60.52u b=0
XR2C N2B N2C VSS rsil w=0.5u l=60.52u b=0
XR2D N2C N2D VSS rsil w=0.5u l=60.52u b=0
XR2E N2D VSS VSS rsil w=0.5u l=60.52u b=0

* branch 3, 4913 ohm in 6 pieces
XR3A N3  N3A VSS rsil w=0.5u l=59.49u b=0
XR3B N3A N3B VSS rsil w=0.5u l=59.49u b=0
XR3C N3B N3C VSS rsil w=0.5u l=59.49u b=0
XR3D N3C N3D VSS rsil w=0.5u l=59.49u b=0
XR3E N3D N3E VSS rsil w=0.5u l=59.49u b=0
XR3F N3E VSS VSS rsil w=0.5u l=59.49u b=0

* branch 4, 5798 ohm in 7 pieces
XR4A N4  N4A VSS rsil w=0.5u l=60.19u b=0
XR4B N4A N4B VSS rsil w=0.5u l=60.19u b=0
XR4C N4B N4C VSS rsil w=0.5u l=60.19u b=0
XR4D N4C N4D VSS rsil w=0.5u l=60.19u b=0
XR4E N4D N4E VSS rsil w=0.5u l=60.19u b=0
XR4F N4E N4F VSS rsil w=0.5u l=60.19u b=0
XR4G N4F VSS VSS rsil w=0.5u l=60.19u b=0

.ends pirf_rbank
