* ----------------------------------------------------------------------------
* pirf2.sp    Two-band roofing filter, two drawn cores
* ----------------------------------------------------------------------------
* Each core is hard-wired to its own coil pair at its own RF pin and feeds
* its own LNA input, because a switch in the shunt coil's path would carry
* the tank's current. The codes, VTUNE and the supplies are shared, so the
* idle core follows the codes of the band that is on.

.subckt pirf2 RFA RFB LNAA LNAB VTUNE R0 R1 R2 R3 R4 V0 V1 V2 V3 V4 VDD VSS

* band A, 0.70 to 1.40 GHz
XA  RFA LNAA VTUNE R0 R1 R2 R3 R4 V0 V1 V2 V3 V4 VDD VSS  pirf

* band B, 1.40 to 2.70 GHz
XB  RFB LNAB VTUNE R0 R1 R2 R3 R4 V0 V1 V2 V3 V4 VDD VSS  pirf

.ends pirf2
