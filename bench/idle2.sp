* idle2.sp    static supply current of the two-band filter with codes held
* ----------------------------------------------------------------------------
* Taken from a transient, because a failed operating point would silently
* become one. The codes are held at band A's middle setting, both cores
* follow them, and both RF inputs are quiet.

.param band = 0
.param pos  = 1
.param next = {pos}

.include bench/rig2.sp
VS    sig   0    0

.control
set num_threads=1
save i(VDDS) i(v.xla.vmeas) i(v.xlb.vmeas)
tran 1n 4u 0 10n
meas tran iavg avg i(VDDS) from = 2u to = 4u
meas tran ilna_a avg i(v.xla.vmeas) from = 2u to = 4u
meas tran ilna_b avg i(v.xlb.vmeas) from = 2u to = 4u
let idd = -iavg * 1e6
let ilna_a_ma = ilna_a * 1e3
let ilna_b_ma = ilna_b * 1e3
echo "idd_ua = $&idd"
echo "lna_a_ma = $&ilna_a_ma"
echo "lna_b_ma = $&ilna_b_ma"
.endc
.end
