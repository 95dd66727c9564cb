* ----------------------------------------------------------------------------
* rig.sp    Filter, board, LNA stand-in and held code pins
* ----------------------------------------------------------------------------
* The including deck sets vtune, r0..r4 and v0..v4 (0 or 1) and drives SRC
* through 50 ohm. Code pins, VTUNE and VDD each come through a source
* impedance.

.include cells/pirf.sp
.include bench/board.sp
.include bench/lna_standin.sp

* ----------------------------------------------------------------------------
* Filter, board and LNA stand-in
* ----------------------------------------------------------------------------
XDUT  rfin lna vtune cr0 cr1 cr2 cr3 cr4 cv0 cv1 cv2 cv3 cv4 vdd 0  pirf
XBRD  src rfin 0                                                     board
XLNA  lna vddl 0                                                     lna_standin

* ----------------------------------------------------------------------------
* Supplies and code pins through their source impedance
* ----------------------------------------------------------------------------
VDDS  vdds  0  {vdd}
RVDD  vdds  vdd  0.5
* The LNA stand-in has a supply of its own, out of the filter's current.
VDDL  vddl  0  {vdd}
VTS   vts   0  {vtune}
RVT   vts   vtune  1k
VR0   pr0   0  {r0*vdd}
VR1   pr1   0  {r1*vdd}
VR2   pr2   0  {r2*vdd}
VR3   pr3   0  {r3*vdd}
VR4   pr4   0  {r4*vdd}
VV0   pv0   0  {v0*vdd}
VV1   pv1   0  {v1*vdd}
VV2   pv2   0  {v2*vdd}
VV3   pv3   0  {v3*vdd}
VV4   pv4   0  {v4*vdd}
RR0   pr0   cr0  1k
RR1   pr1   cr1  1k
RR2   pr2   cr2  1k
RR3   pr3   cr3  1k
RR4   pr4   cr4  1k
RV0   pv0   cv0  1k
RV1   pv1   cv1  1k
RV2   pv2   cv2  1k
RV3   pv3   cv3  1k
RV4   pv4   cv4  1k

