* ----------------------------------------------------------------------------
* pirf_rbank.sp    Geometric shunt resistor bank
* ----------------------------------------------------------------------------
.subckt pirf_rbank RFIN RG0 RG1 RG2 RG3 RG4 VSS

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------
* Ron is 4.6 to 4.7% of the nominal branch value at ss_hot and 3.3% at tt,
* and the widths scale as 1/a. RFIN is placed on the inner diffusion strips
* (as < ad), because RFIN sees the source side of all five switches.
XM0 N0 RG0 RFIN VSS sg13_lv_nmos w=20u  l=0.13u ng=10 as=3.8p   ad=4.4p   ps=23.8u  pd=28.4u
XM1 N1 RG1 RFIN VSS sg13_lv_nmos w=13u  l=0.13u ng=6  as=2.47p  ad=3.12p  ps=15.28u pd=20.21u
XM2 N2 RG2 RFIN VSS sg13_lv_nmos w=8.4u l=0.13u ng=4  as=1.596p ad=2.226p ps=9.92u  pd=14.72u
XM3 N3 RG3 RFIN VSS sg13_lv_nmos w=5.4u l=0.13u ng=2  as=1.026p ad=1.836p ps=6.16u  pd=12.16u
XM4 N4 RG4 RFIN VSS sg13_lv_nmos w=3.5u l=0.13u ng=2  as=0.665p ad=1.19p  ps=4.26u  pd=8.36u

* ----------------------------------------------------------------------------
* Branch resistors (R = 1.0 kohm, a = 1.55)
* ----------------------------------------------------------------------------
* Minimum width, because for a fixed value the body capacitance grows with
* width, and an on branch hangs it on RFIN (20 fF at 0.5 um for a^4 R, about
* three times that at 1 um). The kit model adds 0.02 um to w and 9 ohm per
* contact, so l = ((Rk - 18) * 0.52 / 7 - 0.731 * b) / (b + 1) in um. Bends
* keep every segment between 56 and 73 um, so the branches form one row.
XR0 N0 VSS VSS rsil w=0.5u l=72.95u  b=0 ; 1000 ohm
XR1 N1 VSS VSS rsil w=0.5u l=56.535u b=1 ; 1550 ohm
XR2 N2 VSS VSS rsil w=0.5u l=58.555u b=2 ; 2402 ohm
XR3 N3 VSS VSS rsil w=0.5u l=68.275u b=3 ; 3724 ohm
XR4 N4 VSS VSS rsil w=0.5u l=70.63u  b=5 ; 5772 ohm

.ends pirf_rbank
