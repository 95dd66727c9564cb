* ----------------------------------------------------------------------------
* lna_standin.sp    Common-source LNA input device for testbenches
* ----------------------------------------------------------------------------
* VBIAS = 0.657 V gives 2.0 mA at tt, with the drain at 1.00 V. The gate draws
* no DC current, so LNA sits at VBIAS.
.param lna_vbias = 0.657

.subckt lna_standin LNA VBIAS VDD VSS

* Input device
XM1 D LNA VSS VSS sg13_lv_nmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u

* Load
* 100 ohm holds the gain near 1.6, as under a cascode. At 300 ohm the Miller
* term lifts the device input to 138 fF and 114 uS at 2.0 GHz.
XRL VDD D VSS rppd w=10u l=3.58u b=0

* Gate feed
* 100 kohm, 10 uS at the LNA node
XRB VBIAS LNA VSS rppd w=0.5u l=48.615u b=3

.ends lna_standin
