PIRF design review
==================

1. Findings
-----------

The plan was reviewed before circuit work by reviewers who had only the
specification and the plan, and who worked concrete cases by hand. The plan
was then fixed, and no limit was eased. The following table keeps each
finding, its fix, and the test or run that covers it. The last column says
whether that test or run exists in the project now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 20 5

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R1
     - The input block's bottom plate was booked at 50 fF. For plates of
       75 um or less the kit's RF MIM data gives 120 fF or more, and the
       highest code then peaks near 2.0 GHz or below at ff_hot_cmax.
     - blocks tune_high
     - Plate booked at 130 fF (cap corner applies) until drawn, input block
       drawn as three 66.7 um plates, all-off bank target 0.385 pF.
     - tune bench, f_high_ghz at every corner (schematic); extracted core
       later
     - yes (schematic)
   * - R2
     - Substrate loss under the input block's bottom plate (0.14 to
       0.31 mS at 2 GHz) is absent from cap_cmim.
     - costs margin in silicon
     - Superseded by case S1 below: the loss is now in every run.
     - ac bench, bw_2g0 at every corner
     - yes (schematic)
   * - R3
     - Ron x Cmax of 5 ps and an Xk node at 0.15 of Cmax cannot both hold
       at the slow corner.
     - risks tune_high, tune_low, bw_1g5
     - Bank ratio written as 1/x + r, switch sized for 5 ps at typical,
       varactor gate length chosen for r.
     - design/varactor.py (r and x per branch), tune at ss_cold_cmin and
       ff_hot_cmax, ac bw_1g5 at ss_hot
     - yes
   * - R4
     - At 1.5 GHz the varactor switches' loss leaves little resistor trim,
       and bw_1g5 reaches 241 to 257 MHz at ss_hot.
     - risks bw_1g5
     - Loss budget also set at 1.5 GHz, with 0.2 mS or more of resistor
       trim left at typical.
     - design/table.py stops when the 1.5 GHz trim is under 0.2 mS; ac
       bw_1g5 at ss_hot and ff_cold
     - yes
   * - R5
     - An RC limit of 80 ps on rsil caps a branch at 3.4 kohm, and the
       2.0 GHz setting then reaches 252 MHz at ff_cold.
     - blocks bw_2g0
     - RC limit dropped, a^4 R of 5.5 kohm or more, its body capacitance
       booked at RFIN.
     - table search tests (bound on a^4 R), ac bw_2g0 at ff_cold
     - yes
   * - R6
     - A retune settles through the tuning feed in about 10 us, not 1 us.
     - risks main at every corner
     - Settling stated as about 10 us; the main bench waits 10 us and
       prints how far TANK still lies from VTUNE.
     - main bench, rejection_db and tank_settle_mv at every corner
     - yes
   * - R7
     - An on switch with its gate at 1.32 V and its channel on RFIN sees
       1.75 V at 2.0 GHz and -12 dBm, above the 1.65 V rating.
     - reliability
     - Every switch gate fed through 20 kohm or more of rhigh, so the gate
       follows the RF.
     - stress run at the three settings, 1.32 V and 85 C
     - no (listed in signoff/pending)
   * - R8
     - The 1.0 GHz setting compresses by only 0.2 dB at -6 dBm, so a sweep
       that stops there finds no 1 dB point.
     - blocks p1db_1g0
     - Sweep -30 to +10 dBm in 1 dB steps; no crossing fails the run.
     - p1db bench; tests of the measurement with a late-compressing curve
       and with no crossing
     - yes

2. Second review
----------------

A second reading of the plan raised the cases below. Each was checked with
the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - ID
     - Case
     - Result and fix
     - Covered by
   * - S1
     - cap_cmim carries no substrate loss, so the 2.0 GHz bandwidth could
       pass in every run and fail in silicon.
     - Held. A block AC run at 2 GHz (tt) of three 66.7 um plates gave 0.243 mS with
       the kit's cap_rfcmim against 0.0004 mS with cap_cmim. With that loss
       in the top cell the ac bench (schematic) gave 254 MHz at tt for the
       2.0 GHz setting with every
       resistor branch off. The input block now lies over a grounded Metal1
       shield, booked as 208 fF of lossless plate capacitance, and the
       output block keeps its cap_rfcmim substrate branch in every run.
     - ac bench, bw_2g0 at every corner; tune bench, f_high_ghz at
       ff_hot_cmax; project row offstate_2g0 (loss bench), which holds the
       whole off-state loss at 2.0 GHz to 0.08 mS and is not met yet
   * - S2
     - The varactor's RF current leaves through the n-well, whose
       resistance the compact model leaves out.
     - Held. Each varactor unit now carries a series well resistance
       (11.8 ohm, from its sixteen 0.5 um fingers with tap strips along
       both finger ends, at an estimated 1 kohm/sq, since the kit gives no
       n-well figure) and a gate resistance (0.53 ohm). The unit's Q is 95
       at 1 GHz and 47 at 2 GHz at VTUNE 1.2 V (design/varactor.py, tt). The switches were widened
       to Ron x Cmax of 4 ps to hold the all-on loss at 1 GHz to 1.01 mS
       (design/varactor.py, tt). The resistances are in the tables, the schematic and every
       bench, and the model will take them from the same block runs.
     - design/varactor.py (C(V) and Q with the well resistance); ac bench,
       bw_1g0 and bw_1g5 at every corner; design/table.py stops when the
       1.5 GHz trim is under 0.2 mS
