* main.sp    retune from 2.0 to 1.5 GHz, then blocker rejection
* ----------------------------------------------------------------------------
* The code pins and VTUNE step at 100 ns from the 2.0 GHz to the 1.5 GHz
* setting, through the drivers and the tuning feed. After 10 us of quiet
* settling, a 1.5 GHz wanted tone at -30 dBm and a 0.75 GHz blocker at
* -15 dBm, both available power, arrive together. The blocker level is the
* out-of-band blocking level of the LTE user-equipment specification (3GPP
* TS 36.101, section 7.6.2, range 3). main_post.py reads the last 16 ns of
* V(LNA), whole periods of both tones.

.include cells/pirf.sp
.include bench/board.sp
.include bench/lna_standin.sp
.include design/table.sp

.param t_step = 100n
.param t_edge = 1n
.param t_tone = 10.1u
.param p_want  = -30
.param p_block = -15
.param a_want  = {2*sqrt(2*50*pow(10, (p_want - 30)/10))}
.param a_block = {2*sqrt(2*50*pow(10, (p_block - 30)/10))}

* ----------------------------------------------------------------------------
* Filter, board and LNA stand-in
* ----------------------------------------------------------------------------
XDUT  rfin lna vtune cr0 cr1 cr2 cr3 cr4 cv0 cv1 cv2 cv3 cv4 vdd 0  pirf
XBRD  src rfin 0                                                     board
XLNA  lna vddl 0                                                     lna_standin

VWANT sig   mid  dc 0 sin(0 {a_want}  1.5e9  {t_tone})
VBLK  mid   0    dc 0 sin(0 {a_block} 0.75e9 {t_tone})
RS    sig   src  50

* Its corners every 10 ps force fine time steps from the tones on, because
* the quiet wait runs with steps of up to 20 ns. They sit 5 ps off the
* whole-ns grid, so none falls on the record's end: one that did left a
* step of 4e-21 s there and stopped the run on the extracted core.
VGUIDE guide 0   pwl(0 0 {t_tone+5p} 0 {t_tone+15p} 1 {t_tone+25p} 0) r={t_tone+5p}
RGUIDE guide 0   1k

* ----------------------------------------------------------------------------
* Supplies, VTUNE and code pins stepped through their source impedance
* ----------------------------------------------------------------------------
VDDS  vdds  0  {vdd}
RVDD  vdds  vdd  0.5
VDDL  vddl  0  {vdd}
VTS   vts   0  pwl(0 {s30_vtune} {t_step} {s30_vtune} {t_step+t_edge} {s15_vtune})
RVT   vts   vtune  1k
VR0   pr0   0  pwl(0 {s30_r0*vdd} {t_step} {s30_r0*vdd} {t_step+t_edge} {s15_r0*vdd})
VR1   pr1   0  pwl(0 {s30_r1*vdd} {t_step} {s30_r1*vdd} {t_step+t_edge} {s15_r1*vdd})
VR2   pr2   0  pwl(0 {s30_r2*vdd} {t_step} {s30_r2*vdd} {t_step+t_edge} {s15_r2*vdd})
VR3   pr3   0  pwl(0 {s30_r3*vdd} {t_step} {s30_r3*vdd} {t_step+t_edge} {s15_r3*vdd})
VR4   pr4   0  pwl(0 {s30_r4*vdd} {t_step} {s30_r4*vdd} {t_step+t_edge} {s15_r4*vdd})
VV0   pv0   0  pwl(0 {s30_v0*vdd} {t_step} {s30_v0*vdd} {t_step+t_edge} {s15_v0*vdd})
VV1   pv1   0  pwl(0 {s30_v1*vdd} {t_step} {s30_v1*vdd} {t_step+t_edge} {s15_v1*vdd})
VV2   pv2   0  pwl(0 {s30_v2*vdd} {t_step} {s30_v2*vdd} {t_step+t_edge} {s15_v2*vdd})
VV3   pv3   0  pwl(0 {s30_v3*vdd} {t_step} {s30_v3*vdd} {t_step+t_edge} {s15_v3*vdd})
VV4   pv4   0  pwl(0 {s30_v4*vdd} {t_step} {s30_v4*vdd} {t_step+t_edge} {s15_v4*vdd})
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
set wr_singlescale
set wr_vecnames
save v(lna) v(vtune) v(xdut.tank) i(v.xlna.vmeas)

* the quiet wait alone, to see how far TANK still is from VTUNE
tran 10p 10.1u 0 20n
meas tran tank_at find v(xdut.tank) at = 10.1u
meas tran vt_at   find v(vtune)     at = 10.1u
meas tran ilna avg i(v.xlna.vmeas) from = 9u to = 10u
let settle = (tank_at - vt_at) * 1e3
let ilna_ma = ilna * 1e3
echo "tank_settle_mv = $&settle"
echo "lna_ma = $&ilna_ma"

* again, keeping only the last 16 ns once the tones have settled
tran 10p 10.124u 10.108u 20n
linearize v(lna)
wrdata main.dat v(lna)
.endc
.end
