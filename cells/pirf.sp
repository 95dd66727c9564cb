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
* MIM bottom plates over substrate, estimate
* ----------------------------------------------------------------------------
* cap_cmim has no bottom-plate parasitic. Each plate gets the oxide, substrate
* capacitance and substrate resistance of the kit's cap_rfcmim equations for
* its size, so the substrate loss (about 0.2 mS at 2 GHz for the input block)
* is in every run. The input block's oxide term is booked at 130 fF in all,
* above the 122 fF that the equations give for three 66.7 um plates.
.param pin_w   = 66.7
.param pout_w  = 36.5
.param pin_sub_c  = {(50.1021 + 0.277881*2*pin_w  + 1.25023e-5*pin_w*pin_w)*1e-15}
.param pin_sub_r  = {610.132 - 1.11685*2*pin_w  + 0.00434371*pin_w*pin_w}
.param pout_ox_c  = {(0.48922 + 0.0965145*2*pout_w + 0.00610947*pout_w*pout_w + 0.17)*1e-15}
.param pout_sub_c = {(50.1021 + 0.277881*2*pout_w + 1.25023e-5*pout_w*pout_w)*1e-15}
.param pout_sub_r = {610.132 - 1.11685*2*pout_w + 0.00434371*pout_w*pout_w}

XOXIN1  RFIN  SUBIN1   cparasitic  c=43.3f
XOXIN2  RFIN  SUBIN2   cparasitic  c=43.3f
XOXIN3  RFIN  SUBIN3   cparasitic  c=43.3f
CSUBIN1 SUBIN1 VSS     {pin_sub_c}
CSUBIN2 SUBIN2 VSS     {pin_sub_c}
CSUBIN3 SUBIN3 VSS     {pin_sub_c}
RSUBIN1 SUBIN1 VSS     {pin_sub_r}
RSUBIN2 SUBIN2 VSS     {pin_sub_r}
RSUBIN3 SUBIN3 VSS     {pin_sub_r}

XOXOUT  LNA   SUBOUT   cparasitic  c={pout_ox_c}
CSUBOUT SUBOUT VSS     {pout_sub_c}
RSUBOUT SUBOUT VSS     {pout_sub_r}

.ends pirf
