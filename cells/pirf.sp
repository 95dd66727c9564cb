* ----------------------------------------------------------------------------
* pirf.sp    Tunable roofing filter, whole on-chip core
* ----------------------------------------------------------------------------

.subckt pirf RFIN LNA VTUNE R0 R1 R2 R3 R4 V0 V1 V2 V3 V4 VDD VSS

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
XCOUPLE RFIN TANK LNA VTUNE VSS                          pirf_couple
XVAR    TANK VG0 VG1 VG2 VG3 VG4 VSS                     pirf_varbank
XRES    RFIN RG0 RG1 RG2 RG3 RG4 VSS                     pirf_rbank
XDRIVE  R0 R1 R2 R3 R4 V0 V1 V2 V3 V4
+       RG0 RG1 RG2 RG3 RG4 VG0 VG1 VG2 VG3 VG4 VDD VSS  pirf_drive

.ends pirf
