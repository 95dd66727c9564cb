* ac_a.sp    passband of band A's 0.70, 1.07 and 1.40 GHz settings
* ----------------------------------------------------------------------------
* The source is 2 V open circuit behind 50 ohm, so V(LNA) is the gain over
* the matched-load voltage and V(SRC) - 1 is the reflection coefficient.
* 1.05 GHz falls between two settings of the table, so the middle figures
* are taken at the setting above it (a11, 1.067 GHz).

.param band = 0
.param pos  = 0
.param next = {pos}

* ----------------------------------------------------------------------------
* Source
* ----------------------------------------------------------------------------
.include bench/rig2.sp
VS    sig   0    dc 0 ac 2

.control
set num_threads=1
save v(lna) v(src) i(v.xla.vmeas) i(v.xlb.vmeas)
op
let ilna_a = i(v.xla.vmeas) * 1e3
let ilna_b = i(v.xlb.vmeas) * 1e3
echo "lna_a_ma = $&ilna_a"
echo "lna_b_ma = $&ilna_b"

foreach setting 0 1 2
  if $setting = 0
    set tag = "a0g70"
  end
  if $setting = 1
    set tag = "a1g05"
  end
  if $setting = 2
    set tag = "a1g40"
  end
  alterparam pos = $setting
  reset
  ac lin 1601 0.3e9 1.9e9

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
