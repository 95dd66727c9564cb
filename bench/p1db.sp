* p1db.sp    input compression at the 1.0 GHz table setting
* ----------------------------------------------------------------------------
* One transient per available source power, -30 to +10 dBm, in 1 dB steps
* from -12 to +4 dBm where the 1 dB point lies and coarser elsewhere. Each
* writes its last five periods of V(LNA) and of the open-circuit source,
* resampled, for p1db_post.py, which takes each level from the source.

.include design/table.sp

.param vtune = {s00_vtune}
.param r0 = {s00_r0}
.param r1 = {s00_r1}
.param r2 = {s00_r2}
.param r3 = {s00_r3}
.param r4 = {s00_r4}
.param v0 = {s00_v0}
.param v1 = {s00_v1}
.param v2 = {s00_v2}
.param v3 = {s00_v3}
.param v4 = {s00_v4}

* ----------------------------------------------------------------------------
* Source
* ----------------------------------------------------------------------------
* Open-circuit amplitude for P dBm available from 50 ohm.
.param level   = 0
.param pin_dbm = {level == 0 ? -30 : level == 1 ? -20 : level == 2 ? -16 : level == 3 ? -14
+                 : level < 21 ? level - 16 : 2*level - 36}
.param amp = {2*sqrt(2*50*pow(10, (pin_dbm - 30)/10))}

.include bench/rig.sp
VS    sig   0    dc 0 sin(0 {amp} 1e9)
RS    sig   src  50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lna) v(sig) i(v.xlna.vmeas)

* The counter lives in the const plot, which "destroy all" leaves alone
setplot const
let level = 0
while level < 24
  alterparam level = $&level
  reset
  * 12 ns is over seven envelope time constants of a 200 MHz tank
  tran 10p 17n 12n 20p
  linearize v(lna) v(sig)
  wrdata p1db_{$&level}.dat v(lna) v(sig)
  destroy all
  let level = level + 1
end

* LNA stand-in current at the operating point, source at rest
alterparam level = 0
reset
op
let ilna = i(v.xlna.vmeas) * 1e3
echo "lna_ma = $&ilna"
.endc
.end
