* p1db.sp    input compression at the 1.0 GHz table setting
* ----------------------------------------------------------------------------
* One transient per available source power, -30 to +10 dBm in 1 dB steps.
* Each writes its last ten periods of V(LNA), resampled, for p1db_post.py.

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
.param pin_dbm = -30
.param amp = {2*sqrt(2*50*pow(10, (pin_dbm - 30)/10))}

.include bench/rig.sp
VS    sig   0    dc 0 sin(0 {amp} 1e9)
RS    sig   src  50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lna)

let level = 0
while level < 41
  let dbm = -30 + level
  alterparam pin_dbm = $&dbm
  reset
  * 20 ns is over ten envelope time constants of a 200 MHz tank
  tran 5p 30n 20n 5p
  linearize v(lna)
  wrdata p1db_{$&level}.dat v(lna)
  destroy all
  let level = level + 1
end
.endc
.end
