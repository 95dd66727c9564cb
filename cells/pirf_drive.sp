* ----------------------------------------------------------------------------
* pirf_drive.sp    Code buffers and gate feeds for both banks
* ----------------------------------------------------------------------------
.subckt pirf_drive R0 R1 R2 R3 R4 V0 V1 V2 V3 V4 RG0 RG1 RG2 RG3 RG4
+ VG0 VG1 VG2 VG3 VG4 VDD VSS

* ----------------------------------------------------------------------------
* Buffers
* ----------------------------------------------------------------------------
* Output stage near 1% of the gate feed, so the feed sets the gate edge

* Resistor bank
XMP1R0    NR0  R0   VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1R0    NR0  R0   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2R0    DR0  NR0  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMN2R0    DR0  NR0  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMP1R1    NR1  R1   VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1R1    NR1  R1   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2R1    DR1  NR1  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMN2R1    DR1  NR1  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMP1R2    NR2  R2   VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1R2    NR2  R2   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2R2    DR2  NR2  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMN2R2    DR2  NR2  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMP1R3    NR3  R3   VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1R3    NR3  R3   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2R3    DR3  NR3  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMN2R3    DR3  NR3  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMP1R4    NR4  R4   VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1R4    NR4  R4   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2R4    DR4  NR4  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMN2R4    DR4  NR4  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* Varactor bank
XMP1V0    NV0  V0   VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1V0    NV0  V0   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2V0    DV0  NV0  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMN2V0    DV0  NV0  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMP1V1    NV1  V1   VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1V1    NV1  V1   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2V1    DV1  NV1  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMN2V1    DV1  NV1  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMP1V2    NV2  V2   VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1V2    NV2  V2   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2V2    DV2  NV2  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMN2V2    DV2  NV2  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMP1V3    NV3  V3   VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1V3    NV3  V3   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2V3    DV3  NV3  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMN2V3    DV3  NV3  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMP1V4    NV4  V4   VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1V4    NV4  V4   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2V4    DV4  NV4  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMN2V4    DV4  NV4  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Gate feeds
* ----------------------------------------------------------------------------
* 200 kohm, ten times the 20 kohm floor. The resistor bank, all off, then
* loads RFIN with 6.5 uS at 2.0 GHz (42 uS with 20 kohm feeds), an on gate
* follows its channel, and the largest varactor switch gate still reaches 90%
* in 0.21 us. At 0.5 um the kit model gives 3238 ohm/um plus 320 ohm.
XRFR0 DR0 RG0 VSS rhigh w=0.5u l=61.665u b=0
XRFR1 DR1 RG1 VSS rhigh w=0.5u l=61.665u b=0
XRFR2 DR2 RG2 VSS rhigh w=0.5u l=61.665u b=0
XRFR3 DR3 RG3 VSS rhigh w=0.5u l=61.665u b=0
XRFR4 DR4 RG4 VSS rhigh w=0.5u l=61.665u b=0
XRFV0 DV0 VG0 VSS rhigh w=0.5u l=61.665u b=0
XRFV1 DV1 VG1 VSS rhigh w=0.5u l=61.665u b=0
XRFV2 DV2 VG2 VSS rhigh w=0.5u l=61.665u b=0
XRFV3 DV3 VG3 VSS rhigh w=0.5u l=61.665u b=0
XRFV4 DV4 VG4 VSS rhigh w=0.5u l=61.665u b=0

* ----------------------------------------------------------------------------
* Supply decoupling
* ----------------------------------------------------------------------------
* 4.8 pF, bottom plates on VSS. With 1 nH and 1 ohm of bond wire, VDD dips
* 15 mV or less when all ten codes step at once.
XCD0 VDD VSS cap_cmim w=40u l=40u
XCD1 VDD VSS cap_cmim w=40u l=40u

.ends pirf_drive
