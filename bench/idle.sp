* idle.sp    static supply current with codes held
* ----------------------------------------------------------------------------
* Taken from a transient, because a failed operating point would silently
* become one. The codes are held at the 1.5 GHz setting and the RF input is
* quiet.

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

.include bench/rig.sp
RS    src   0    50

.control
set num_threads=1
save i(VDDS) i(v.xlna.vmeas)
tran 1n 4u 0 10n
meas tran iavg avg i(VDDS) from = 2u to = 4u
meas tran ilna avg i(v.xlna.vmeas) from = 2u to = 4u
let idd = -iavg * 1e6
let ilna_ma = ilna * 1e3
echo "idd_ua = $&idd"
echo "lna_ma = $&ilna_ma"
.endc
.end
