* ----------------------------------------------------------------------------
* pirf.sp    Tunable roofing filter, whole on-chip core
* ----------------------------------------------------------------------------
* The leaf blocks are supplied by the including deck. Loads marked
* "estimate" stand for the layout until the core is drawn and extracted.

.subckt pirf RFIN LNA VTUNE R0 R1 R2 R3 R4 V0 V1 V2 V3 V4 VDD VSS

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
XCOUPLE RFIN TANK LNA VTUNE VSS                          pirf_couple
XVAR    TANK VG0 VG1 VG2 VG3 VG4 VSS                     pirf_varbank
XRES    RFIN RG0 RG1 RG2 RG3 RG4 VSS                     pirf_rbank
XDRIVE  R0 R1 R2 R3 R4 V0 V1 V2 V3 V4
+       RG0 RG1 RG2 RG3 RG4 VG0 VG1 VG2 VG3 VG4 VDD VSS  pirf_drive

* ----------------------------------------------------------------------------
* Wiring, estimate
* ----------------------------------------------------------------------------
XWRF    RFIN  VSS  cparasitic  c=25f
XWTANK  TANK  VSS  cparasitic  c=15f

* ----------------------------------------------------------------------------
* MIM bottom plates, estimate
* ----------------------------------------------------------------------------
* The input block's plates lie over a grounded Metal1 shield, because the
* substrate under them would load RFIN with about 0.26 mS at 2 GHz, which
* alone takes the 2.0 GHz setting past 250 MHz. The shield turns that loss
* into capacitance: the 130 fF plate booking plus 60%.
XSHIN   RFIN  VSS      cparasitic  c=208f

.ends pirf
