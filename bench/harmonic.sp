* harmonic.sp    second harmonic of a 0.75 GHz blocker at the 1.5 GHz setting
* ----------------------------------------------------------------------------
* Codes and VTUNE are held at setting s15. Three transients: the 0.75 GHz
* blocker alone at -15 and at 0 dBm available, then the 1.5 GHz wanted
* tone alone at -30 dBm. Each tone starts after the quiet wait of main.sp
* and runs 48 ns. harmonic_post.py reads the last 16 ns of V(LNA).

.include design/table.sp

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
* Sources
* ----------------------------------------------------------------------------
* Open-circuit amplitudes for the available powers in dBm. Drive 0 and 1
* are the blocker at -15 and 0 dBm, drive 2 the wanted tone.
.param t_tone  = 10.1u
.param drive   = 0
.param p_want  = -30
.param p_block = {drive == 0 ? -15 : 0}
.param a_want  = {drive == 2 ? 2*sqrt(2*50*pow(10, (p_want - 30)/10)) : 0}
.param a_block = {drive == 2 ? 0 : 2*sqrt(2*50*pow(10, (p_block - 30)/10))}

.include bench/rig.sp
VWANT sig   mid  dc 0 sin(0 {a_want}  1.5e9  {t_tone})
VBLK  mid   0    dc 0 sin(0 {a_block} 0.75e9 {t_tone})
RS    sig   src  50

* Time-step guide as in main.sp: corners every 10 ps from the tones on,
* 5 ps off the whole-ns grid so that none falls on the end of a record.
VGUIDE guide 0   pwl(0 0 {t_tone+5p} 0 {t_tone+15p} 1 {t_tone+25p} 0) r={t_tone+5p}
RGUIDE guide 0   1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lna) v(vtune) v(xdut.tank) i(v.xlna.vmeas)

* The counter lives in the const plot, which "destroy all" leaves alone
setplot const
let drive = 0
while drive < 3
  if drive = 0
    set tag = "m15"
  end
  if drive = 1
    set tag = "0"
  end
  if drive = 2
    set tag = "want"
  end
  alterparam drive = $&drive
  reset

  * The off varactor branches recharge with a time constant near 11 ns
  * once the tone starts, so the record read starts 32 ns after it.
  tran 10p 10.148u 10.09u 20n
  if drive = 0
    meas tran tank_at find v(xdut.tank) at = 10.1u
    meas tran vt_at   find v(vtune)     at = 10.1u
    let settle = (tank_at - vt_at) * 1e3
    echo "tank_settle_mv = $&settle"
  end
  linearize v(lna)
  wrdata harmonic_{$tag}.dat v(lna)
  destroy all
  let drive = drive + 1
end

* LNA stand-in current at the operating point, sources at rest
op
let ilna = i(v.xlna.vmeas) * 1e3
echo "lna_ma = $&ilna"
.endc
.end
