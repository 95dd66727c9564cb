* ----------------------------------------------------------------------------
* lna_standin.sp    Common-source LNA input device for testbenches
* ----------------------------------------------------------------------------
.subckt lna_standin LNA VDD VSS bias=1
* bias=0 leaves the device unbiased, for the idle input of a multiband LNA:
* no mirror current, and the gate held at VSS through its bias feed.

* Input device, 2 mA
* VMEAS carries the drain current alone, for the benches to print.
XM1   D     LNA   VSS   VSS   sg13_lv_nmos  w=48u  l=0.13u  ng=24
+     as=9.72p  ad=9.12p  ps=61.72u  pd=57.12u
VMEAS VDD   DT    0

* Load
* 100 ohm holds the gain near 1.6, as under a cascode. At 300 ohm the Miller
* term lifts the device input to 138 fF and 114 uS at 2.0 GHz.
XRL   DT    D     VSS   rppd  w=10u  l=3.58u  b=0

* Bias mirror, fixture
* The replica is an eighth of the input device at 250 uA. EREG holds its
* drain at the input device's mean drain voltage through the replica's own
* gate, so the ratio holds at every corner despite the short channel. The
* 1 us filter keeps the drain's RF out of the loop, and CDR slows the loop
* to near 1 GHz, because a faster one stalls the transient time step.
IREF  VDD   DR    {250u*bias}
CDR   DR    VSS   10p
XMR   DR    GR    VSS   VSS   sg13_lv_nmos  w=6u   l=0.13u  ng=3
+     as=1.32p  ad=1.02p  ps=8.88u   pd=6.68u
RLP   D     DF    100k
CLP   DF    VSS   10p
EREG  GR    VSS   DR    DF    {20*bias}

* Gate feed
* 100 kohm, 10 uS at the LNA node
XRB   GR    LNA   VSS   rppd  w=0.5u  l=48.615u  b=3

.ends lna_standin
