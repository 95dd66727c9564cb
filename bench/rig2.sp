* ----------------------------------------------------------------------------
* rig2.sp    Two-band filter, both boards, LNA stand-ins and code pins
* ----------------------------------------------------------------------------
* The including deck sets band (0 for band A, 1 for band B), pos and next,
* and drives sig with the open-circuit source voltage. The band's source
* drives its RF pin through its coil pair and 50 ohm, its LNA stand-in is
* biased, and the code pins and VTUNE take the values of its table. The idle
* core's RF pin sees its own coil pair and a 50 ohm antenna port at rest,
* and its LNA input is an unbiased stand-in, gate at VSS through its feed.
*
* pos and next pick the table values, by position in the band:
*   0  first setting       (A: 0.70 GHz, a00;  B: 1.40 GHz, b00)
*   1  middle setting      (A: 1.067 GHz, a11; B: 2.067 GHz, b20)
*   2  last setting        (A: 1.40 GHz, a21;  B: 2.70 GHz, b39)
*   3  lowest code: every varactor on, VTUNE at the lower of 1.2 V and VDD,
*      resistor code of the first setting
*   4  highest code: every varactor off, VTUNE at 0 V, resistor code of the
*      last setting
* The pins hold pos until t_step and reach next t_edge later, so a deck that
* does not retune sets next equal to pos. v(lna) and v(src) are the band's
* LNA pin and source side of its series coil.

.include cells/pirf2.sp
.include bench/board.sp
.include bench/lna_standin.sp
.include design/table_a.sp
.include design/table_b.sp

.param t_step = 100n
.param t_edge = 1n

* ----------------------------------------------------------------------------
* Setting values
* ----------------------------------------------------------------------------
.param now_vtune = {band == 0 ? (pos == 0 ? a00_vtune : pos == 1 ? a11_vtune : pos == 2 ? a21_vtune : pos == 3 ? min(1.2, vdd) : 0)
+                             : (pos == 0 ? b00_vtune : pos == 1 ? b20_vtune : pos == 2 ? b39_vtune : pos == 3 ? min(1.2, vdd) : 0)}
.param now_r0 = {band == 0 ? (pos == 0 ? a00_r0 : pos == 1 ? a11_r0 : pos == 2 ? a21_r0 : pos == 3 ? a00_r0 : a21_r0)
+                          : (pos == 0 ? b00_r0 : pos == 1 ? b20_r0 : pos == 2 ? b39_r0 : pos == 3 ? b00_r0 : b39_r0)}
.param now_r1 = {band == 0 ? (pos == 0 ? a00_r1 : pos == 1 ? a11_r1 : pos == 2 ? a21_r1 : pos == 3 ? a00_r1 : a21_r1)
+                          : (pos == 0 ? b00_r1 : pos == 1 ? b20_r1 : pos == 2 ? b39_r1 : pos == 3 ? b00_r1 : b39_r1)}
.param now_r2 = {band == 0 ? (pos == 0 ? a00_r2 : pos == 1 ? a11_r2 : pos == 2 ? a21_r2 : pos == 3 ? a00_r2 : a21_r2)
+                          : (pos == 0 ? b00_r2 : pos == 1 ? b20_r2 : pos == 2 ? b39_r2 : pos == 3 ? b00_r2 : b39_r2)}
.param now_r3 = {band == 0 ? (pos == 0 ? a00_r3 : pos == 1 ? a11_r3 : pos == 2 ? a21_r3 : pos == 3 ? a00_r3 : a21_r3)
+                          : (pos == 0 ? b00_r3 : pos == 1 ? b20_r3 : pos == 2 ? b39_r3 : pos == 3 ? b00_r3 : b39_r3)}
.param now_r4 = {band == 0 ? (pos == 0 ? a00_r4 : pos == 1 ? a11_r4 : pos == 2 ? a21_r4 : pos == 3 ? a00_r4 : a21_r4)
+                          : (pos == 0 ? b00_r4 : pos == 1 ? b20_r4 : pos == 2 ? b39_r4 : pos == 3 ? b00_r4 : b39_r4)}
.param now_v0 = {band == 0 ? (pos == 0 ? a00_v0 : pos == 1 ? a11_v0 : pos == 2 ? a21_v0 : pos == 3 ? 1 : 0)
+                          : (pos == 0 ? b00_v0 : pos == 1 ? b20_v0 : pos == 2 ? b39_v0 : pos == 3 ? 1 : 0)}
.param now_v1 = {band == 0 ? (pos == 0 ? a00_v1 : pos == 1 ? a11_v1 : pos == 2 ? a21_v1 : pos == 3 ? 1 : 0)
+                          : (pos == 0 ? b00_v1 : pos == 1 ? b20_v1 : pos == 2 ? b39_v1 : pos == 3 ? 1 : 0)}
.param now_v2 = {band == 0 ? (pos == 0 ? a00_v2 : pos == 1 ? a11_v2 : pos == 2 ? a21_v2 : pos == 3 ? 1 : 0)
+                          : (pos == 0 ? b00_v2 : pos == 1 ? b20_v2 : pos == 2 ? b39_v2 : pos == 3 ? 1 : 0)}
.param now_v3 = {band == 0 ? (pos == 0 ? a00_v3 : pos == 1 ? a11_v3 : pos == 2 ? a21_v3 : pos == 3 ? 1 : 0)
+                          : (pos == 0 ? b00_v3 : pos == 1 ? b20_v3 : pos == 2 ? b39_v3 : pos == 3 ? 1 : 0)}
.param now_v4 = {band == 0 ? (pos == 0 ? a00_v4 : pos == 1 ? a11_v4 : pos == 2 ? a21_v4 : pos == 3 ? 1 : 0)
+                          : (pos == 0 ? b00_v4 : pos == 1 ? b20_v4 : pos == 2 ? b39_v4 : pos == 3 ? 1 : 0)}

.param to_vtune = {band == 0 ? (next == 0 ? a00_vtune : next == 1 ? a11_vtune : next == 2 ? a21_vtune : next == 3 ? min(1.2, vdd) : 0)
+                            : (next == 0 ? b00_vtune : next == 1 ? b20_vtune : next == 2 ? b39_vtune : next == 3 ? min(1.2, vdd) : 0)}
.param to_r0 = {band == 0 ? (next == 0 ? a00_r0 : next == 1 ? a11_r0 : next == 2 ? a21_r0 : next == 3 ? a00_r0 : a21_r0)
+                         : (next == 0 ? b00_r0 : next == 1 ? b20_r0 : next == 2 ? b39_r0 : next == 3 ? b00_r0 : b39_r0)}
.param to_r1 = {band == 0 ? (next == 0 ? a00_r1 : next == 1 ? a11_r1 : next == 2 ? a21_r1 : next == 3 ? a00_r1 : a21_r1)
+                         : (next == 0 ? b00_r1 : next == 1 ? b20_r1 : next == 2 ? b39_r1 : next == 3 ? b00_r1 : b39_r1)}
.param to_r2 = {band == 0 ? (next == 0 ? a00_r2 : next == 1 ? a11_r2 : next == 2 ? a21_r2 : next == 3 ? a00_r2 : a21_r2)
+                         : (next == 0 ? b00_r2 : next == 1 ? b20_r2 : next == 2 ? b39_r2 : next == 3 ? b00_r2 : b39_r2)}
.param to_r3 = {band == 0 ? (next == 0 ? a00_r3 : next == 1 ? a11_r3 : next == 2 ? a21_r3 : next == 3 ? a00_r3 : a21_r3)
+                         : (next == 0 ? b00_r3 : next == 1 ? b20_r3 : next == 2 ? b39_r3 : next == 3 ? b00_r3 : b39_r3)}
.param to_r4 = {band == 0 ? (next == 0 ? a00_r4 : next == 1 ? a11_r4 : next == 2 ? a21_r4 : next == 3 ? a00_r4 : a21_r4)
+                         : (next == 0 ? b00_r4 : next == 1 ? b20_r4 : next == 2 ? b39_r4 : next == 3 ? b00_r4 : b39_r4)}
.param to_v0 = {band == 0 ? (next == 0 ? a00_v0 : next == 1 ? a11_v0 : next == 2 ? a21_v0 : next == 3 ? 1 : 0)
+                         : (next == 0 ? b00_v0 : next == 1 ? b20_v0 : next == 2 ? b39_v0 : next == 3 ? 1 : 0)}
.param to_v1 = {band == 0 ? (next == 0 ? a00_v1 : next == 1 ? a11_v1 : next == 2 ? a21_v1 : next == 3 ? 1 : 0)
+                         : (next == 0 ? b00_v1 : next == 1 ? b20_v1 : next == 2 ? b39_v1 : next == 3 ? 1 : 0)}
.param to_v2 = {band == 0 ? (next == 0 ? a00_v2 : next == 1 ? a11_v2 : next == 2 ? a21_v2 : next == 3 ? 1 : 0)
+                         : (next == 0 ? b00_v2 : next == 1 ? b20_v2 : next == 2 ? b39_v2 : next == 3 ? 1 : 0)}
.param to_v3 = {band == 0 ? (next == 0 ? a00_v3 : next == 1 ? a11_v3 : next == 2 ? a21_v3 : next == 3 ? 1 : 0)
+                         : (next == 0 ? b00_v3 : next == 1 ? b20_v3 : next == 2 ? b39_v3 : next == 3 ? 1 : 0)}
.param to_v4 = {band == 0 ? (next == 0 ? a00_v4 : next == 1 ? a11_v4 : next == 2 ? a21_v4 : next == 3 ? 1 : 0)
+                         : (next == 0 ? b00_v4 : next == 1 ? b20_v4 : next == 2 ? b39_v4 : next == 3 ? 1 : 0)}

* ----------------------------------------------------------------------------
* Filter, boards and LNA stand-ins
* ----------------------------------------------------------------------------
XDUT  rfa rfb lnaa lnab vtune cr0 cr1 cr2 cr3 cr4 cv0 cv1 cv2 cv3 cv4 vdd 0  pirf2
XBA   srca rfa 0                                                          board_a
XBB   srcb rfb 0                                                          board_b
XLA   lnaa vddl 0                                                         lna_standin  bias={band == 0 ? 1 : 0}
XLB   lnab vddl 0                                                         lna_standin  bias={band == 1 ? 1 : 0}

* ----------------------------------------------------------------------------
* Antenna ports
* ----------------------------------------------------------------------------
* Each port is 50 ohm behind the deck's source voltage scaled by 1 or 0, so
* the idle port rests at 0 V through its 50 ohm.
EA    siga  0     sig   0  {band == 0 ? 1 : 0}
RSA   siga  srca  50
EB    sigb  0     sig   0  {band == 1 ? 1 : 0}
RSB   sigb  srcb  50

* the band's LNA pin and source side, for the decks to read
ELA   lna   lnam  lnaa  0  {band == 0 ? 1 : 0}
ELB   lnam  0     lnab  0  {band == 1 ? 1 : 0}
ESA   src   srcm  srca  0  {band == 0 ? 1 : 0}
ESB   srcm  0     srcb  0  {band == 1 ? 1 : 0}

* ----------------------------------------------------------------------------
* Supplies and code pins through their source impedance
* ----------------------------------------------------------------------------
VDDS  vdds  0  {vdd}
RVDD  vdds  vdd  0.5
* Both LNA stand-ins have a supply of their own, out of the filter's current.
VDDL  vddl  0  {vdd}
VTS   vts   0  pwl(0 {now_vtune} {t_step} {now_vtune} {t_step+t_edge} {to_vtune})
RVT   vts   vtune  1k
VR0   pr0   0  pwl(0 {now_r0*vdd} {t_step} {now_r0*vdd} {t_step+t_edge} {to_r0*vdd})
VR1   pr1   0  pwl(0 {now_r1*vdd} {t_step} {now_r1*vdd} {t_step+t_edge} {to_r1*vdd})
VR2   pr2   0  pwl(0 {now_r2*vdd} {t_step} {now_r2*vdd} {t_step+t_edge} {to_r2*vdd})
VR3   pr3   0  pwl(0 {now_r3*vdd} {t_step} {now_r3*vdd} {t_step+t_edge} {to_r3*vdd})
VR4   pr4   0  pwl(0 {now_r4*vdd} {t_step} {now_r4*vdd} {t_step+t_edge} {to_r4*vdd})
VV0   pv0   0  pwl(0 {now_v0*vdd} {t_step} {now_v0*vdd} {t_step+t_edge} {to_v0*vdd})
VV1   pv1   0  pwl(0 {now_v1*vdd} {t_step} {now_v1*vdd} {t_step+t_edge} {to_v1*vdd})
VV2   pv2   0  pwl(0 {now_v2*vdd} {t_step} {now_v2*vdd} {t_step+t_edge} {to_v2*vdd})
VV3   pv3   0  pwl(0 {now_v3*vdd} {t_step} {now_v3*vdd} {t_step+t_edge} {to_v3*vdd})
VV4   pv4   0  pwl(0 {now_v4*vdd} {t_step} {now_v4*vdd} {t_step+t_edge} {to_v4*vdd})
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
