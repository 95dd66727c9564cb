* ----------------------------------------------------------------------------
* pirf_varbank.sp    Binary switched PMOS varactor bank
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Varactor unit
* ----------------------------------------------------------------------------
* Eight 1.0 um fingers, drawn as one row of two four-finger devices. The row
* has an n-well tap strip along both finger ends, one 0.33 um from the active
* edge and one beyond the gate contacts, 0.50 um away. 1.55 um of gate
* length gives a swing of 4.4 over VTUNE.
*
* Against sixteen 0.5 um fingers in two rows, the unit takes a third less
* n-well (36.7 um2 and 4.3 um of well edge a unit) and 39% less TANK to Xk
* wiring, at 2.2 times the series resistance. The wider switches pay that
* back at the 1.0 and 1.5 GHz settings.
*
* The compact model takes the accumulation charge out through an ideal bulk
* pin, so the well tap carries the n-well path that it leaves out, in series
* with the gate resistance. The tap is an ntap1, a resistor in simulation and
* a wire in LVS. Its R holds for the drawn gate length only.

.subckt pirf_varunit G X l=1.55u
XM   X     G     X     WELL  sg13_lv_pmos  w=8u  l={l}  ng=8
+    as=2.12p  ad=1.52p  ps=16.24u  pd=11.04u
* r_unit of the drawn unit, computed by layout/varbank.py
XT   WELL  X     ntap1  R=29.600
.ends pirf_varunit

* ----------------------------------------------------------------------------
* Bank
* ----------------------------------------------------------------------------
* Each branch k holds 2^k units in one n-well on node Xk, an NMOS switch
* sized for Ron x Cmax of 2.9 ps at the typical corner (0.65 kohm um), and a
* 100 kohm rhigh that holds Xk at VSS while the switch is off. The switch rows
* have thirteen 2.3 um fingers, not eleven, to restore the 1.5 GHz resistor
* trim that the unit's higher series resistance takes.
*
* Each switch's bulk reaches VSS through its own substrate path, because its
* drain swings with Xk when off and its body is tied only by the tap strip
* beyond the hold resistor, 19.5 um from its far Activ edge (LU.b allows
* 20 um). The strip sits that far out, and 10 um or more from every n-well,
* because the off junctions' paths lie well above 1/(wC) at 2.7 GHz, where
* their loss falls as the path grows. The ptap1 carries the path's resistance as layout/extracted.py
* computes it from the drawn footprints, with the other wells and switches
* at VSS, and is a wire in LVS. The extracted netlist holds the whole
* substrate network, with its couplings and dielectric current.
*
* The hold resistor is drawn as four 25 kohm pieces. A single rhigh of this
* length is a distributed RC line at 2 GHz, and the kit's model lumps its
* capacitance at the ends, which understates its loss at 2 GHz by 30%.
*
* The n-well to substrate junction of each Xk and its path through the
* substrate are no kit device. They are computed from the drawn wells and
* written into the extracted netlist.

.subckt pirf_varbank TANK VG0 VG1 VG2 VG3 VG4 VSS

* branch 0, well 17.24 x 2.91 um as drawn
XV0_0   TANK  X0    pirf_varunit
XS0     X0    VG0   VSS   SB0   sg13_lv_nmos  w=29.9u   l=0.13u  ng=13
+       as=6.026p    ad=6.026p    ps=37.44u   pd=37.44u
XB0     SB0   VSS   ptap1  R=16128.3
XH0A    X0    H0A   VSS   rhigh  w=0.5u  l=7.62u  b=0
XH0B    H0A   H0B   VSS   rhigh  w=0.5u  l=7.62u  b=0
XH0C    H0B   H0C   VSS   rhigh  w=0.5u  l=7.62u  b=0
XH0D    H0C   VSS   VSS   rhigh  w=0.5u  l=7.62u  b=0

* branch 1, well 17.24 x 5.04 um as drawn
XV1_0   TANK  X1    pirf_varunit
XV1_1   TANK  X1    pirf_varunit
XS1     X1    VG1   VSS   SB1   sg13_lv_nmos  w=59.8u   l=0.13u  ng=26
+       as=12.052p   ad=12.052p   ps=74.88u   pd=74.88u
XB1     SB1   VSS   ptap1  R=12626.4
XH1A    X1    H1A   VSS   rhigh  w=0.5u  l=7.62u  b=0
XH1B    H1A   H1B   VSS   rhigh  w=0.5u  l=7.62u  b=0
XH1C    H1B   H1C   VSS   rhigh  w=0.5u  l=7.62u  b=0
XH1D    H1C   VSS   VSS   rhigh  w=0.5u  l=7.62u  b=0

* branch 2, well 17.24 x 9.30 um as drawn
XV2_0   TANK  X2    pirf_varunit
XV2_1   TANK  X2    pirf_varunit
XV2_2   TANK  X2    pirf_varunit
XV2_3   TANK  X2    pirf_varunit
XS2     X2    VG2   VSS   SB2   sg13_lv_nmos  w=119.6u  l=0.13u  ng=52
+       as=24.104p   ad=24.104p   ps=149.76u  pd=149.76u
XB2     SB2   VSS   ptap1  R=9845.3
XH2A    X2    H2A   VSS   rhigh  w=0.5u  l=7.62u  b=0
XH2B    H2A   H2B   VSS   rhigh  w=0.5u  l=7.62u  b=0
XH2C    H2B   H2C   VSS   rhigh  w=0.5u  l=7.62u  b=0
XH2D    H2C   VSS   VSS   rhigh  w=0.5u  l=7.62u  b=0

* branch 3, well 17.24 x 17.82 um as drawn
XV3_0   TANK  X3    pirf_varunit
XV3_1   TANK  X3    pirf_varunit
XV3_2   TANK  X3    pirf_varunit
XV3_3   TANK  X3    pirf_varunit
XV3_4   TANK  X3    pirf_varunit
XV3_5   TANK  X3    pirf_varunit
XV3_6   TANK  X3    pirf_varunit
XV3_7   TANK  X3    pirf_varunit
XS3     X3    VG3   VSS   SB3   sg13_lv_nmos  w=239.2u  l=0.13u  ng=104
+       as=48.208p   ad=48.208p   ps=299.52u  pd=299.52u
XB3     SB3   VSS   ptap1  R=7201.3
XH3A    X3    H3A   VSS   rhigh  w=0.5u  l=7.62u  b=0
XH3B    H3A   H3B   VSS   rhigh  w=0.5u  l=7.62u  b=0
XH3C    H3B   H3C   VSS   rhigh  w=0.5u  l=7.62u  b=0
XH3D    H3C   VSS   VSS   rhigh  w=0.5u  l=7.62u  b=0

* branch 4, well 17.24 x 34.86 um as drawn
XV4_0   TANK  X4    pirf_varunit
XV4_1   TANK  X4    pirf_varunit
XV4_2   TANK  X4    pirf_varunit
XV4_3   TANK  X4    pirf_varunit
XV4_4   TANK  X4    pirf_varunit
XV4_5   TANK  X4    pirf_varunit
XV4_6   TANK  X4    pirf_varunit
XV4_7   TANK  X4    pirf_varunit
XV4_8   TANK  X4    pirf_varunit
XV4_9   TANK  X4    pirf_varunit
XV4_10  TANK  X4    pirf_varunit
XV4_11  TANK  X4    pirf_varunit
XV4_12  TANK  X4    pirf_varunit
XV4_13  TANK  X4    pirf_varunit
XV4_14  TANK  X4    pirf_varunit
XV4_15  TANK  X4    pirf_varunit
XS4     X4    VG4   VSS   SB4   sg13_lv_nmos  w=478.4u  l=0.13u  ng=208
+       as=96.416p   ad=96.416p   ps=599.04u  pd=599.04u
XB4     SB4   VSS   ptap1  R=4494.8
XH4A    X4    H4A   VSS   rhigh  w=0.5u  l=7.62u  b=0
XH4B    H4A   H4B   VSS   rhigh  w=0.5u  l=7.62u  b=0
XH4C    H4B   H4C   VSS   rhigh  w=0.5u  l=7.62u  b=0
XH4D    H4C   VSS   VSS   rhigh  w=0.5u  l=7.62u  b=0


.ends pirf_varbank
