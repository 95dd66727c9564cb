* p1db_b.sp    input compression at band B's 1.40 GHz setting
* ----------------------------------------------------------------------------
* One transient per available source power: -30 and -20 dBm, 1 dB steps
* from -14 to +3 dBm where the 1 dB point lies, then +6 and +10 dBm. Each
* writes its last periods of V(LNA) and of the open-circuit source,
* resampled, for p1db_post.py, which takes each level from the source and
* fails when the 1 dB point falls outside the 1 dB steps.

.param band = 1
.param pos  = 0
.param next = {pos}
.param f_tone = 1.40e9

* ----------------------------------------------------------------------------
* Source
* ----------------------------------------------------------------------------
* Open-circuit amplitude for P dBm available from 50 ohm.
.param level   = 0
.param pin_dbm = {level == 0 ? -30 : level == 1 ? -20 : level < 20 ? level - 16 : 4*level - 74}
.param amp = {2*sqrt(2*50*pow(10, (pin_dbm - 30)/10))}

.include bench/rig2.sp
VS    sig   0    dc 0 sin(0 {amp} {f_tone})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lna) v(sig) i(v.xla.vmeas) i(v.xlb.vmeas)

* The counter lives in the const plot, which "destroy all" leaves alone
setplot const
let level = 0
while level < 22
  alterparam level = $&level
  reset
  * 12 ns is over seven envelope time constants of a 200 MHz tank
  tran 10p 15.58n 12n 20p
  linearize v(lna) v(sig)
  wrdata p1db_{$&level}.dat v(lna) v(sig)
  destroy all
  let level = level + 1
end

* LNA stand-in currents at the operating point, source at rest
alterparam level = 0
reset
op
let ilna_a = i(v.xla.vmeas) * 1e3
let ilna_b = i(v.xlb.vmeas) * 1e3
echo "lna_a_ma = $&ilna_a"
echo "lna_b_ma = $&ilna_b"
.endc
.end
