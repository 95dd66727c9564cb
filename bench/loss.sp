* loss.sp    off-state loss at RFIN at 2.0 GHz
* ----------------------------------------------------------------------------
* The real part of the admittance into RFIN with every code at 0 and VTUNE
* at 0 V, the on-chip filter and the LNA stand-in together, without the
* coils, pad or source. This is the loss that no resistor code can take
* back at the 2.0 GHz end.

.include cells/pirf.sp
.include bench/lna_standin.sp

XDUT  rfin lna vtune cr0 cr1 cr2 cr3 cr4 cv0 cv1 cv2 cv3 cv4 vdd 0  pirf
XLNA  lna vddl 0                                                     lna_standin

VIN   rfin  0    dc 0 ac 1
VDDS  vdds  0    {vdd}
RVDD  vdds  vdd  0.5
VDDL  vddl  0    {vdd}
RVT   vtune 0    1k
RR0   cr0   0    1k
RR1   cr1   0    1k
RR2   cr2   0    1k
RR3   cr3   0    1k
RR4   cr4   0    1k
RV0   cv0   0    1k
RV1   cv1   0    1k
RV2   cv2   0    1k
RV3   cv3   0    1k
RV4   cv4   0    1k

.control
set num_threads=1
op
let ilna = i(v.xlna.vmeas) * 1e3
echo "lna_ma = $&ilna"
ac lin 1 2e9 2e9
let goff = real(-i(VIN)) * 1e3
echo "g_off_2g0_ms = $&goff"
.endc
.end
