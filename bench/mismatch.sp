* mismatch.sp    one of each kit device of the filter, for mismatch spread
* ----------------------------------------------------------------------------
* Each device sits alone at the size that the filter uses, so a sampled run
* shows how much the kit's mismatch models move it. The resistors and the
* switch are read from the operating point, the capacitors from a 100 MHz
* AC run, well below any of their corners.

.include design/table.sp
.include cells/pirf_varbank.sp

* ----------------------------------------------------------------------------
* Devices
* ----------------------------------------------------------------------------
* rsil piece of resistor branch 0
VRS   rsa   0    dc 0.1
XRS   rsa   0    0    rsil  w=0.5u l=54.20u b=0

* rhigh piece of the hold and gate feeds
VRH   rha   0    dc 0.1
XRH   rha   0    0    rhigh  w=0.5u l=7.62u b=0

* one plate of the input block
VCM   cma   0    dc 0 ac 1
XCM   cma   0    cap_cmim  w=66.7u l=66.7u

* varactor unit at the VTUNE of the 1.0 GHz setting
VVU   vug   0    dc {s00_vtune} ac 1
XVU   vug   0    pirf_varunit

* resistor bank switch 0, on, 10 mV across its channel
VSG   swg   0    dc {vdd}
VSD   swd   0    dc 0.01
XSW   swd   swg  0    0    sg13_lv_nmos  w=6.42u l=0.13u ng=2
+     as=1.2198p  ad=2.1828p  ps=7.18u  pd=14.20u

.control
set num_threads=1
op
let r_rsil   = -0.1 / i(VRS)
let r_rhigh  = -0.1 / i(VRH)
let r_switch = -0.01 / i(VSD)
echo "r_rsil_ohm = $&r_rsil"
echo "r_rhigh_ohm = $&r_rhigh"
echo "ron_switch_ohm = $&r_switch"

ac lin 1 100e6 100e6
let c_cmim = -imag(i(VCM)) / (2*pi*100e6) * 1e12
let c_var  = -imag(i(VVU)) / (2*pi*100e6) * 1e15
echo "c_cmim_pf = $&c_cmim"
echo "c_varunit_ff = $&c_var"
.endc
.end
