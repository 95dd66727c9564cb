* main_a.sp    band A retuned to 1.40 GHz, then blocker rejection
* ----------------------------------------------------------------------------
* The code pins and VTUNE step at 100 ns from band A's first to its last
* setting, through the drivers and the tuning feed. After 10 us of quiet
* settling, a 1.40 GHz wanted tone at -30 dBm and a 0.70 GHz blocker at
* -15 dBm, both available power, arrive together. The blocker level is the
* out-of-band blocking level of the LTE user-equipment specification (3GPP
* TS 36.101, section 7.6.2, range 3). main_post.py reads the last 16 ns of
* V(LNA), whole periods of both tones.

.param band = 0
.param pos  = 0
.param next = 2

.param t_tone  = 10.1u
.param p_want  = -30
.param p_block = -15
.param a_want  = {2*sqrt(2*50*pow(10, (p_want - 30)/10))}
.param a_block = {2*sqrt(2*50*pow(10, (p_block - 30)/10))}

.include bench/rig2.sp
VWANT sig   mid  dc 0 sin(0 {a_want}  1.40e9  {t_tone})
VBLK  mid   0    dc 0 sin(0 {a_block} 0.70e9 {t_tone})

* Its corners every 10 ps force fine time steps from the tones on, because
* the quiet wait runs with steps of up to 20 ns. They sit 5 ps off the
* whole-ns grid, so none falls on the record's end.
VGUIDE guide 0   pwl(0 0 {t_tone+5p} 0 {t_tone+15p} 1 {t_tone+25p} 0) r={t_tone+5p}
RGUIDE guide 0   1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lna) v(vtune) v(xdut.xa.tank) i(v.xla.vmeas) i(v.xlb.vmeas)

* the quiet wait alone, to see how far TANK still is from VTUNE
tran 10p 10.1u 0 20n
meas tran tank_at find v(xdut.xa.tank) at = 10.1u
meas tran vt_at   find v(vtune)        at = 10.1u
meas tran ilna_a avg i(v.xla.vmeas) from = 9u to = 10u
meas tran ilna_b avg i(v.xlb.vmeas) from = 9u to = 10u
let settle = (tank_at - vt_at) * 1e3
let ilna_a_ma = ilna_a * 1e3
let ilna_b_ma = ilna_b * 1e3
echo "tank_settle_mv = $&settle"
echo "lna_a_ma = $&ilna_a_ma"
echo "lna_b_ma = $&ilna_b_ma"

* again, keeping only the last 16 ns once the tones have settled
tran 10p 10.124u 10.108u 20n
linearize v(lna)
wrdata main.dat v(lna)
.endc
.end
