* idle_top.sp    static supply current of the two-band top, codes held
* ----------------------------------------------------------------------------
* As bench/idle.sp, with both cores on their own board and LNA stand-in and
* every shared pin driven once, at the top's own pins. The codes are held at
* the 1.5 GHz setting of the single-band table and both RF inputs are quiet.

.include design/table.sp
.include cells/pirf2.sp
.include bench/board.sp
.include bench/lna_standin.sp

.param vtune = {s15_vtune}
.param r0 = {s15_r0}
.param r1 = {s15_r1}
.param r2 = {s15_r2}
.param r3 = {s15_r3}
.param r4 = {s15_r4}
.param v0 = {s15_v0}
.param v1 = {s15_v1}
.param v2 = {s15_v2}
.param v3 = {s15_v3}
.param v4 = {s15_v4}

* ----------------------------------------------------------------------------
* Top, boards and LNA stand-ins
* ----------------------------------------------------------------------------
XDUT  rfa rfb lnaa lnab vtune cr0 cr1 cr2 cr3 cr4 cv0 cv1 cv2 cv3 cv4 vdd 0  pirf2
XBRDA srca rfa 0                                                           board
XBRDB srcb rfb 0                                                           board
XLNAA lnaa vddl 0                                                          lna_standin
XLNAB lnab vddl 0                                                          lna_standin
RSA   srca 0    50
RSB   srcb 0    50

* ----------------------------------------------------------------------------
* Supplies and code pins through their source impedance
* ----------------------------------------------------------------------------
VDDS  vdds  0  {vdd}
RVDD  vdds  vdd  0.5
* The LNA stand-ins have a supply of their own, out of the filter's current.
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

.control
set num_threads=1
save i(VDDS)
tran 1n 4u 0 10n
meas tran iavg avg i(VDDS) from = 2u to = 4u
let idd = -iavg * 1e6
echo "idd_ua = $&idd"
.endc
.end
