* ----------------------------------------------------------------------------
* pirf_couple.sp    DC blocks and tuning feed of the tank
* ----------------------------------------------------------------------------
* The MIM top plate (PLUS) is the plate away from the substrate. Each block's
* bottom plate is placed on the node that can best carry its parasitic.

.subckt pirf_couple RFIN TANK LNA VTUNE VSS

* input block, 20 pF as three 66.7 um plates over a grounded Metal1 shield
* Few large plates keep the bottom-plate parasitic small. An array of small
* units would reach 180 to 200 fF before the shield and cost the 2.0 GHz end.
XCIN1  TANK  RFIN  cap_cmim  w=66.7u l=66.7u
XCIN2  TANK  RFIN  cap_cmim  w=66.7u l=66.7u
XCIN3  TANK  RFIN  cap_cmim  w=66.7u l=66.7u

* output block, 2 pF to the LNA gate
* Bottom plate on LNA, where it adds to the gate's own capacitance. Drawn
* with its guard ring as the kit's cap_rfcmim, whose model carries the
* substrate under the plate.
XCOUT  RFIN  LNA   VSS  cap_rfcmim  w=36.5u l=36.5u

* tuning feed
* 67 kohm nominal keeps 50 kohm or more at res_bcs, and holds the feed's
* loss on TANK near 0.015 mS. TANK settles through it in about 11 us.
* Drawn as four pieces: one long rhigh is a distributed line at 2 GHz, and
* the kit's model lumps its capacitance at the two ends.
XRF1   VTUNE  FT1   VSS  rhigh  w=0.5u l=5.05u b=0
XRF2   FT1    FT2   VSS  rhigh  w=0.5u l=5.05u b=0
XRF3   FT2    FT3   VSS  rhigh  w=0.5u l=5.05u b=0
XRF4   FT3    TANK  VSS  rhigh  w=0.5u l=5.05u b=0

.ends pirf_couple
