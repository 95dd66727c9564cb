* tune.sp    tuning range at the lowest and highest codes
* ----------------------------------------------------------------------------
* Lowest code: every varactor on, VTUNE at the lower of 1.2 V and VDD
* (largest capacitance), because a tuning DAC on VDD reaches no higher.
* Highest code: every varactor off, VTUNE at 0 V. Each keeps the resistor
* code of its end of the table. The sweep is checked so that the peak never
* sits on its edge.

.include design/table.sp

.param high = 0
.param vtune = {high ? 0 : min(1.2, vdd)}
.param r0 = {high ? s30_r0 : s00_r0}
.param r1 = {high ? s30_r1 : s00_r1}
.param r2 = {high ? s30_r2 : s00_r2}
.param r3 = {high ? s30_r3 : s00_r3}
.param r4 = {high ? s30_r4 : s00_r4}
.param v0 = {high ? 0 : 1}
.param v1 = {high ? 0 : 1}
.param v2 = {high ? 0 : 1}
.param v3 = {high ? 0 : 1}
.param v4 = {high ? 0 : 1}

* ----------------------------------------------------------------------------
* Source
* ----------------------------------------------------------------------------
.include bench/rig.sp
VS    sig   0    dc 0 ac 2
RS    sig   src  50

.control
set num_threads=1
save v(lna) i(v.xlna.vmeas)
op
let ilna = i(v.xlna.vmeas) * 1e3
echo "lna_ma = $&ilna"

foreach end 0 1
  alterparam high = $end
  reset
  ac lin 3001 0.5e9 3.5e9
  meas ac gpk  max vdb(lna)
  let gp = gpk - 0.001
  meas ac fa   when vdb(lna) = gp rise = 1
  meas ac fb   when vdb(lna) = gp fall = last
  let fpk = (fa + fb) / 2e9

  * a peak on the sweep's edge is no peak
  let edge = vdb(lna)[0]
  if edge > gpk - 3
    echo "ERROR: peak at the low edge of the sweep"
    quit 1
  end
  let edge = vdb(lna)[length(vdb(lna)) - 1]
  if edge > gpk - 3
    echo "ERROR: peak at the high edge of the sweep"
    quit 1
  end

  if $end = 0
    echo "f_low_ghz = $&fpk"
  else
    echo "f_high_ghz = $&fpk"
  end
end
.endc
.end
