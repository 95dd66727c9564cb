* unitq.sp    Q of one varactor unit, schematic and extracted, at 1 and 2 GHz
* ----------------------------------------------------------------------------
* Each unit has its X pin at ground, as a branch whose switch is on, and its
* gate at VTUNE, as TANK is. Q is the unit's susceptance over its
* conductance. The schematic unit is pirf_varunit; the extracted ones are
* branches 0 and 4 of the drawn core as layout/extracted.py writes them.
* Typical corner, 27 C.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../../cells/pirf_varbank.sp
.include ../extracted/pirf_units.spice

.param vt = 0
VS    gs    0    dc {vt} ac 1
XS    gs    0    pirf_varunit
VE0   ge0   0    dc {vt} ac 1
XE0   ge0   0    pirf_varunit_b0
VE4   ge4   0    dc {vt} ac 1
XE4   ge4   0    pirf_varunit_b4

.control
set num_threads=1
foreach v 0 0.6 1.2
  alterparam vt = $v
  reset
  ac lin 11 1e9 2e9
  let q = imag(-i(VS))  / real(-i(VS))
  let qs1 = q[0]
  let qs2 = q[10]
  let q = imag(-i(VE0)) / real(-i(VE0))
  let qa1 = q[0]
  let qa2 = q[10]
  let q = imag(-i(VE4)) / real(-i(VE4))
  let qb1 = q[0]
  let qb2 = q[10]
  let c = imag(-i(VS)) / (2*pi*frequency) * 1e15
  let cs1 = c[0]
  let c = imag(-i(VE4)) / (2*pi*frequency) * 1e15
  let cb1 = c[0]
  echo "vtune $v V: C at 1 GHz schematic $&cs1 fF, extracted b4 $&cb1 fF"
  echo "vtune $v V: Q at 1 GHz schematic $&qs1, extracted b0 $&qa1, b4 $&qb1"
  echo "vtune $v V: Q at 2 GHz schematic $&qs2, extracted b0 $&qa2, b4 $&qb2"
  destroy all
end
.endc
.end
