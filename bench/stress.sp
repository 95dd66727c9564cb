* stress.sp    oxide and junction stress at the 1.0, 1.5 and 2.0 GHz settings
* ----------------------------------------------------------------------------
* One transient per setting with -12 dBm available at the setting's centre
* frequency. Every node voltage from 48 to 64 ns is written to
* stress_sNN.raw, and the expanded netlist to stress_netlist.txt, so that
* stress_post.py finds the devices of whatever netlist was simulated.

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
* Open-circuit amplitude for -12 dBm available from 50 ohm
.param pin_dbm = -12
.param amp     = {2*sqrt(2*50*pow(10, (pin_dbm - 30)/10))}

.include bench/rig.sp
VS    sig   0    dc 0 sin(0 {amp} {f0})
RS    sig   src  50

.control
set num_threads=1
set filetype=binary
listing expand > stress_netlist.txt

foreach setting 0 15 30
  alterparam set = $setting
  reset
  * The Xk nodes of off branches charge up through their hold resistors
  * as their junctions conduct, with a time constant near 11 ns, so the
  * record starts at 48 ns. Its two halves are compared by the post script.
  tran 5p 64n 48n 5p
  if $setting = 0
    write stress_s00.raw
  end
  if $setting = 15
    write stress_s15.raw
  end
  if $setting = 30
    write stress_s30.raw
  end
  destroy all
end
.endc
.end
