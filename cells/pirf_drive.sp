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
* in 0.21 us. Each feed is drawn as eight 25 kohm pieces, because one long
* rhigh is a distributed line at 2 GHz and the kit model lumps its
* capacitance at the ends.
XFR0A   DR0   FR0A  VSS rhigh w=0.5u l=7.62u b=0
XFR0B   FR0A  FR0B  VSS rhigh w=0.5u l=7.62u b=0
XFR0C   FR0B  FR0C  VSS rhigh w=0.5u l=7.62u b=0
XFR0D   FR0C  FR0D  VSS rhigh w=0.5u l=7.62u b=0
XFR0E   FR0D  FR0E  VSS rhigh w=0.5u l=7.62u b=0
XFR0F   FR0E  FR0F  VSS rhigh w=0.5u l=7.62u b=0
XFR0G   FR0F  FR0G  VSS rhigh w=0.5u l=7.62u b=0
XFR0H   FR0G  RG0   VSS rhigh w=0.5u l=7.62u b=0

XFR1A   DR1   FR1A  VSS rhigh w=0.5u l=7.62u b=0
XFR1B   FR1A  FR1B  VSS rhigh w=0.5u l=7.62u b=0
XFR1C   FR1B  FR1C  VSS rhigh w=0.5u l=7.62u b=0
XFR1D   FR1C  FR1D  VSS rhigh w=0.5u l=7.62u b=0
XFR1E   FR1D  FR1E  VSS rhigh w=0.5u l=7.62u b=0
XFR1F   FR1E  FR1F  VSS rhigh w=0.5u l=7.62u b=0
XFR1G   FR1F  FR1G  VSS rhigh w=0.5u l=7.62u b=0
XFR1H   FR1G  RG1   VSS rhigh w=0.5u l=7.62u b=0

XFR2A   DR2   FR2A  VSS rhigh w=0.5u l=7.62u b=0
XFR2B   FR2A  FR2B  VSS rhigh w=0.5u l=7.62u b=0
XFR2C   FR2B  FR2C  VSS rhigh w=0.5u l=7.62u b=0
XFR2D   FR2C  FR2D  VSS rhigh w=0.5u l=7.62u b=0
XFR2E   FR2D  FR2E  VSS rhigh w=0.5u l=7.62u b=0
XFR2F   FR2E  FR2F  VSS rhigh w=0.5u l=7.62u b=0
XFR2G   FR2F  FR2G  VSS rhigh w=0.5u l=7.62u b=0
XFR2H   FR2G  RG2   VSS rhigh w=0.5u l=7.62u b=0

XFR3A   DR3   FR3A  VSS rhigh w=0.5u l=7.62u b=0
XFR3B   FR3A  FR3B  VSS rhigh w=0.5u l=7.62u b=0
XFR3C   FR3B  FR3C  VSS rhigh w=0.5u l=7.62u b=0
XFR3D   FR3C  FR3D  VSS rhigh w=0.5u l=7.62u b=0
XFR3E   FR3D  FR3E  VSS rhigh w=0.5u l=7.62u b=0
XFR3F   FR3E  FR3F  VSS rhigh w=0.5u l=7.62u b=0
XFR3G   FR3F  FR3G  VSS rhigh w=0.5u l=7.62u b=0
XFR3H   FR3G  RG3   VSS rhigh w=0.5u l=7.62u b=0

XFR4A   DR4   FR4A  VSS rhigh w=0.5u l=7.62u b=0
XFR4B   FR4A  FR4B  VSS rhigh w=0.5u l=7.62u b=0
XFR4C   FR4B  FR4C  VSS rhigh w=0.5u l=7.62u b=0
XFR4D   FR4C  FR4D  VSS rhigh w=0.5u l=7.62u b=0
XFR4E   FR4D  FR4E  VSS rhigh w=0.5u l=7.62u b=0
XFR4F   FR4E  FR4F  VSS rhigh w=0.5u l=7.62u b=0
XFR4G   FR4F  FR4G  VSS rhigh w=0.5u l=7.62u b=0
XFR4H   FR4G  RG4   VSS rhigh w=0.5u l=7.62u b=0

XFV0A   DV0   FV0A  VSS rhigh w=0.5u l=7.62u b=0
XFV0B   FV0A  FV0B  VSS rhigh w=0.5u l=7.62u b=0
XFV0C   FV0B  FV0C  VSS rhigh w=0.5u l=7.62u b=0
XFV0D   FV0C  FV0D  VSS rhigh w=0.5u l=7.62u b=0
XFV0E   FV0D  FV0E  VSS rhigh w=0.5u l=7.62u b=0
XFV0F   FV0E  FV0F  VSS rhigh w=0.5u l=7.62u b=0
XFV0G   FV0F  FV0G  VSS rhigh w=0.5u l=7.62u b=0
XFV0H   FV0G  VG0   VSS rhigh w=0.5u l=7.62u b=0

XFV1A   DV1   FV1A  VSS rhigh w=0.5u l=7.62u b=0
XFV1B   FV1A  FV1B  VSS rhigh w=0.5u l=7.62u b=0
XFV1C   FV1B  FV1C  VSS rhigh w=0.5u l=7.62u b=0
XFV1D   FV1C  FV1D  VSS rhigh w=0.5u l=7.62u b=0
XFV1E   FV1D  FV1E  VSS rhigh w=0.5u l=7.62u b=0
XFV1F   FV1E  FV1F  VSS rhigh w=0.5u l=7.62u b=0
XFV1G   FV1F  FV1G  VSS rhigh w=0.5u l=7.62u b=0
XFV1H   FV1G  VG1   VSS rhigh w=0.5u l=7.62u b=0

XFV2A   DV2   FV2A  VSS rhigh w=0.5u l=7.62u b=0
XFV2B   FV2A  FV2B  VSS rhigh w=0.5u l=7.62u b=0
XFV2C   FV2B  FV2C  VSS rhigh w=0.5u l=7.62u b=0
XFV2D   FV2C  FV2D  VSS rhigh w=0.5u l=7.62u b=0
XFV2E   FV2D  FV2E  VSS rhigh w=0.5u l=7.62u b=0
XFV2F   FV2E  FV2F  VSS rhigh w=0.5u l=7.62u b=0
XFV2G   FV2F  FV2G  VSS rhigh w=0.5u l=7.62u b=0
XFV2H   FV2G  VG2   VSS rhigh w=0.5u l=7.62u b=0

XFV3A   DV3   FV3A  VSS rhigh w=0.5u l=7.62u b=0
XFV3B   FV3A  FV3B  VSS rhigh w=0.5u l=7.62u b=0
XFV3C   FV3B  FV3C  VSS rhigh w=0.5u l=7.62u b=0
XFV3D   FV3C  FV3D  VSS rhigh w=0.5u l=7.62u b=0
XFV3E   FV3D  FV3E  VSS rhigh w=0.5u l=7.62u b=0
XFV3F   FV3E  FV3F  VSS rhigh w=0.5u l=7.62u b=0
XFV3G   FV3F  FV3G  VSS rhigh w=0.5u l=7.62u b=0
XFV3H   FV3G  VG3   VSS rhigh w=0.5u l=7.62u b=0

XFV4A   DV4   FV4A  VSS rhigh w=0.5u l=7.62u b=0
XFV4B   FV4A  FV4B  VSS rhigh w=0.5u l=7.62u b=0
XFV4C   FV4B  FV4C  VSS rhigh w=0.5u l=7.62u b=0
XFV4D   FV4C  FV4D  VSS rhigh w=0.5u l=7.62u b=0
XFV4E   FV4D  FV4E  VSS rhigh w=0.5u l=7.62u b=0
XFV4F   FV4E  FV4F  VSS rhigh w=0.5u l=7.62u b=0
XFV4G   FV4F  FV4G  VSS rhigh w=0.5u l=7.62u b=0
XFV4H   FV4G  VG4   VSS rhigh w=0.5u l=7.62u b=0

* ----------------------------------------------------------------------------
* Supply decoupling
* ----------------------------------------------------------------------------
* 4.8 pF, bottom plates on VSS. With 1 nH and 1 ohm of bond wire, VDD dips
* 15 mV or less when all ten codes step at once.
XCD0 VDD VSS cap_cmim w=40u l=40u
XCD1 VDD VSS cap_cmim w=40u l=40u

.ends pirf_drive
