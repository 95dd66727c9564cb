* ac.sp    passband of the 1.0, 1.5 and 2.0 GHz table settings
* ----------------------------------------------------------------------------
* The source is 2 V open circuit behind 50 ohm, so V(LNA) is the gain over
* the matched-load voltage and V(SRC) - 1 is the reflection coefficient.

.include design/table.sp

.param set = 0
.param f0    = {set == 0 ? s00_f0    : set == 15 ? s15_f0    : s30_f0}
.param vtune = {set == 0 ? s00_vtune : set == 15 ? s15_vtune : s30_vtune}
.param r0 = {set == 0 ? s00_r0 : set == 15 ? s15_r0 : s30_r0}
.param r1 = {set == 0 ? s00_r1 : set == 15 ? s15_r1 : s30_r1}
.param r2 = {set == 0 ? s00_r2 : set == 15 ? s15_r2 : s30_r2}
.param r3 = {set == 0 ? s00_r3 : set == 15 ? s15_r3 : s30_r3}
.param r4 = {set == 0 ? s00_r4 : set == 15 ? s15_r4 : s30_r4}
.param v0 = {set == 0 ? s00_v0 : set == 15 ? s15_v0 : s30_v0}
.param v1 = {set == 0 ? s00_v1 : set == 15 ? s15_v1 : s30_v1}
.param v2 = {set == 0 ? s00_v2 : set == 15 ? s15_v2 : s30_v2}
.param v3 = {set == 0 ? s00_v3 : set == 15 ? s15_v3 : s30_v3}
.param v4 = {set == 0 ? s00_v4 : set == 15 ? s15_v4 : s30_v4}

* ----------------------------------------------------------------------------
* Source
* ----------------------------------------------------------------------------
.include bench/rig.sp
VS    sig   0    dc 0 ac 2
RS    sig   src  50

.control
set num_threads=1
save v(lna) v(src) i(v.xlna.vmeas)
op
let ilna = i(v.xlna.vmeas) * 1e3
echo "lna_ma = $&ilna"

foreach setting 0 15 30
  if $setting = 0
    set tag = "1g0"
  end
  if $setting = 15
    set tag = "1g5"
  end
  if $setting = 30
    set tag = "2g0"
  end
  alterparam set = $setting
  reset
  ac lin 2001 0.5e9 2.5e9

  * peak, -3 dB edges and return loss at the peak
  meas ac gpk  max vdb(lna)
  let g3 = gpk - 3
  let gp = gpk - 0.001
  meas ac flo  when vdb(lna) = g3 rise = 1
  meas ac fhi  when vdb(lna) = g3 fall = last
  meas ac fa   when vdb(lna) = gp rise = 1
  meas ac fb   when vdb(lna) = gp fall = last
  let fpk = (fa + fb) / 2
  let gam = v(src) - 1
  meas ac rlneg find vdb(gam) at = fpk

  let bw = (fhi - flo) / 1e6
  let rl = -rlneg
  let fghz = fpk / 1e9
  echo "bw_{$tag}_mhz = $&bw"
  echo "gain_{$tag}_db = $&gpk"
  echo "rl_{$tag}_db = $&rl"
  echo "fpk_{$tag}_ghz = $&fghz"
end
.endc
.end
