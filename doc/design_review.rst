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

3. Review of the first cut
--------------------------

The first cut of the circuit was reviewed against the plan. The findings
below are the review's; the fix column says what the project did, and the
last column whether the covering test or run exists now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 20 5

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - C1
     - The varactor unit's well and gate resistance, the Xk junctions and
       the output block's substrate branch were ideal elements in the
       schematic. LVS refuses them in a drawn block and a
       capacitance-only extraction drops them, so the extracted rows would
       read better than the silicon.
     - extracted rows optimistic
     - The drawn cell's schematic holds kit devices only: the unit's series
       resistance on an ntap1 with an explicit R, the output block as
       cap_rfcmim. layout/extracted.py adds the series resistance, each
       well's junction and substrate branch from the drawn geometry.
     - ac bench on the extracted core at every corner; ``make unitq``
       prints the unit's Q, schematic against extracted, at 1 and 2 GHz
     - yes
   * - C2
     - With RFIN at 0 V DC, junctions on RFIN and on off Xk nodes are
       forward biased at -12 dBm, and P1dB at the 2.0 GHz setting is well
       below that at 1.0 GHz.
     - linearity away from 1.0 GHz
     - Oxide 1.65 V is the hard limit; forward bias and off-switch
       gate-source voltage are printed, and P1dB at the 1.5 and 2.0 GHz
       settings is recorded.
     - ``make stress`` (bench/stress.sp, bench/stress_post.py, its tests in
       tests/test_stress.py), recorded in doc/stress.md
     - yes; P1dB at 2.0 GHz withdrawn, the p1db deck's 20 ps step being
       too coarse for that tone
   * - C3
     - The main bench's blocker was at -30 dBm, so the filter was never
       shown under a large blocker.
     - main function untested at its level
     - Wanted tone at -30 dBm, 0.75 GHz blocker at -15 dBm (3GPP TS 36.101,
       section 7.6.2, range 3); rejection_db is the wanted-to-blocker ratio
       at the LNA gate less the same ratio at the source.
     - main and main_tt at every corner; tests of main_post.py with
       unequal source levels in both orders
     - yes
   * - C4
     - The LNA stand-in was biased by a fixed gate voltage, so its current
       ran 1.05 to 3.55 mA over the corners.
     - fixture error in every row
     - Mirror bias at 2 mA through its rppd gate feed (bench fixture, not
       IP); the benches print lna_ma.
     - every bench prints lna_ma
     - yes
   * - C5
     - The drivers' 200 kohm gate feeds were single rhigh devices,
       distributed lines at 2 GHz.
     - off-state loss understated
     - Split into pieces, as the hold resistors are.
     - loss bench (offstate_2g0)
     - yes
   * - C6
     - tune_low took VTUNE at 1.2 V while VDD is 1.08 V at the slow
       corners.
     - tuning range overstated
     - The lowest code takes VTUNE at the lower of 1.2 V and VDD; the pin
       table says that VTUNE tops out at VDD.
     - tune bench at ss_hot and ss_cold_cmin
     - yes

4. Review of the amended plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 20 5

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - D1
     - With only the four leaf blocks listed, the top cell's wiring lay in
       no extracted netlist and in no LVS, and a swapped gate line would
       pass.
     - extracted rows optimistic, LVS blind
     - The whole filter is one drawn cell, pirf, listed with its layout;
       its schematic is cells/pirf.sp with the four leaf blocks.
     - LVS of the drawn core (signoff/pirf_core.toml); tune at ff_hot_cmax
       on the extracted core; the planted layout fault
       (tests/cases/fault_hold_open.patch) is caught by LVS
     - yes
   * - D2
     - Magic leaves ntap1 out of the netlist for simulation, so the unit's
       series resistance would be lost again, and an ntap1 without R
       simulates as 262.8 ohm.
     - extracted rows optimistic
     - The series resistance is written from the drawn geometry as a plain
       resistor per unit in the project's own netlist; every schematic
       ntap1 has an explicit R.
     - ``make unitq``: Q of the schematic unit against branches 0 and 4 of
       the extracted core at 1 and 2 GHz; tests/test_extracted.py
     - yes
   * - D3
     - Interleaving the units of all branches forces a well per unit, which
       adds junction at TANK, and Magic's wiring capacitors do not follow
       the cap corner.
     - tune_high margin
     - One n-well per branch, dummies round the bank. The wiring stays
       fixed in the extracted netlist (signoff reads no expressions
       there), so the project row tune_high_wiring holds f_high at the two
       corners with cap wcs (ss_hot, ff_hot_cmax) 3.7% above 2.0 GHz, the
       effect of 10% more wiring.
     - tune at ss_hot and ff_hot_cmax on the extracted core (tune_high,
       tune_high_wiring, which misses at ss_hot and is listed in
       signoff/pending)
     - yes
   * - D4
     - The off Xk wells couple to the substrate through their junctions,
       and no netlist held the substrate path; bw_2g0 rises by about
       20 MHz.
     - bw_2g0 margin, offstate_2g0
     - Each well's junction in series with a substrate branch from the
       kit's cap_rfcmim substrate equations for the well's footprint, in
       the schematic estimate and in the extracted netlist (where it
       replaces Magic's well capacitance to VSS); a substrate tap ring
       beside each well. Superseded by E4 (one substrate estimate for
       every Xk junction), by section 7 (strips 10 um or more from the
       wells) and by doc/failures.md, section 22 (Magic's Xk capacitance
       is wiring and stays).
     - loss bench and ac bw_2g0 on the extracted core at every corner
     - yes
   * - D5
     - Magic writes one device per finger, and the p1db bench would pass
       its time-out on the extracted core.
     - CI time
     - Fingers merged into one instance per drawn device in the own
       netlist; p1db sweep shortened to 24 levels, coarser away from the
       crossing. One extracted corner of each bench was timed with
       ``signoff sim`` before the whole run.
     - CI run time printed by .ci/run
     - yes

5. Review of the filter model
-----------------------------

The model was reviewed by a reviewer who had only the specification, the
plan and the model's code, configuration and planted fault. The reviewer
ran the model's equations against a schematic core with the two extracted
wiring capacitors standing in for the extracted netlist, at tt, and made
harmonic-balance and transient runs of its own that the project does not
keep. The findings and their fixes are given below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 20 5

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - M1
     - The drawn core's loads were fitted to core runs with the varactor
       code all off and all on, so the 1.0 GHz setting (code 11110) lay
       inside the fitted data. With the planted fault the unbounded fit
       returned a negative TANK conductance (-229 uS at 1 GHz) and a
       negative well capacitance, and halved a 9% bandwidth error to
       4.0%.
     - model_bw_1g0 partly a fit, not a comparison
     - The drawn loads are fitted to the all-off runs alone, with every
       value bounded at zero or above. The model bench also runs the
       whole filter at the 1.5 and 2.0 GHz settings and at the lowest
       code (every branch on), and the project row model_bw holds the
       worst of the four within 10%. The planted fault now gives 9.5% at
       the 1.0 GHz setting and 12.9% at the lowest code (tt).
     - model bench, rows model_bw_1g0 and model_bw at every corner; the
       planted fault (tests/cases/fault_well_path.patch) fails model_bw
     - yes
   * - M2
     - The model's P1dB is a third-order estimate from a C(V) polynomial
       fitted over VTUNE +/- 0.2 V, while the linear tank swing at the
       1 dB point is 0.38 to 2.3 V over the settings (0.45 V at 1.0 GHz).
       The reviewer's harmonic balance of the same cubic gave -7.1 dBm at
       1.0 GHz against the estimate's -5.3 dBm, and transistors (the
       reviewer's schematic run) compress near -7 dBm at 2.0 GHz against
       the estimate's +2 dBm.
     - model P1dB wrong by about 2 to 9 dB
     - The estimate is kept, as the specification's form of the model
       asks, with the tank swing at its 1 dB point in settings.csv. The
       datasheet gives it as a third-order estimate outside its fit, with
       the transistor P1dB beside it, which is the figure that counts. No
       large-signal model was built.
     - p1db bench at 1.0 GHz at every corner; doc/stress.md at 1.5 GHz
     - yes (the model figure stays an estimate)
   * - M3
     - The fit miss was a share of each load's own largest value, so a
       drawn LNA load near zero failed model_fit (6.26%) on a core whose
       blocks matched it exactly.
     - model_fit unstable against layout
     - Misses of the drawn loads are shares of the node's whole admittance
       in the run.
     - model bench, row model_fit
     - yes
   * - M4
     - No fitted value was checked for being passive, so a slip that the
       fit absorbed left no trace but the residual.
     - faults hidden in the fit
     - The TANK fit is bounded to zero or above for every capacitance and
       conductance (least squares with bounds), so a slip that needs a
       negative value shows as a miss or as a bandwidth error.
     - rows model_fit and model_bw
     - yes

The reviewer also made the branch-0 switch one finger wide in the blocks
alone, on the model as it stood before the fix of M1. The model then moved
by 3.5 to 3.9% at settings s13 to s17 and by 1.0% at the 1.0 GHz setting,
which no row caught, because 10% is the only limit on the model. The case
was not run again after the fix, and it is not covered.

6. Review of the drawn core and the bank amendment
---------------------------------------------------

The drawn core was reviewed on its netlists, its extracted netlist and a
whole sign-off run, and the plan's section on the off-state loss of the Xk
wells was amended. One reviewer, who had the specification, the plan, the
bank's netlist and the review runs, worked cases through the amendment by
hand. The findings, their fixes and the runs that cover them are given
below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 20 5

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - E1
     - A unit with less n-well per unit of gate has longer or fewer-fed
       well paths. With 1 um fingers the series resistance roughly
       doubles, and with 2 um fingers it reaches about 70 ohm, which at
       the 1.5 GHz setting costs more than the 0.2 mS of trim that
       bw_1g5 at ss_hot needs. A Q taken at 2 GHz scores the wrong
       setting, because two units are on there.
     - risks bw_1g5, bw_1g0
     - Candidate units were scored on the 1.5 GHz trim, the 1.0 GHz
       setting and bw_2g0 together, in settings-table runs of the
       extracted core (doc/failures.md, section 21). Four 2.0 um fingers
       left 0.079 mS of trim. Eight 1.0 um fingers (29.6 ohm) were drawn,
       with switch rows widened to pay the resistance back.
     - design/table.py stops when the 1.5 GHz trim is under 0.2 mS; ac
       bw_1g0 and bw_1g5 at every corner on the extracted core
     - yes
   * - E2
     - The loss outside the wells was already 0.11 mS at tt, so
       offstate_2g0 (0.08 mS) cannot close by the wells alone, and a
       100 fF junction budget follows from no row.
     - offstate_2g0 stays open
     - The loss outside the wells is split by item in loss runs of the
       extracted core with the well paths open (doc/failures.md,
       section 24). The fixed items alone (LNA stand-in, output block,
       tuning feed, gate feeds, resistor bank) come to about 0.08 mS, so
       the row is shown out of reach with three recorded attempts.
     - loss bench at every corner (offstate_2g0, listed in
       signoff/pending); the item split in doc/failures.md
     - yes
   * - E3
     - Reaching 0.9 GHz at ss_cold_cmin needs about 15% more bank, which
       puts about 40 fF back on the all-off bank and misses
       tune_high_wiring at ss_hot again.
     - tune_high_wiring
     - The capacitance freed at the top goes to tune_high_wiring first.
       The stretch row gates nothing and was not built; the best pair
       reached is recorded (doc/failures.md, section 25).
     - tune at ss_hot and ss_cold_cmin (tune_high_wiring,
       tune_low_stretch)
     - yes
   * - E4
     - The switch drains on each Xk see the same swing as the wells, but
       their bulk was an ideal VSS while the wells had 534 to 585 ohm
       from the cap_rfcmim equations. The kit's rfmode=1 extrapolates its
       bulk resistance far outside its range for a merged device of many
       fingers.
     - bw_2g0 estimate inconsistent
     - Every junction on an Xk node gets its substrate path from one
       estimate in layout/extracted.py (the drawn distance to the nearest
       tap strip facing each side, the kit's epitaxial layer and
       substrate resistivity, and their dielectric current). The switch's
       bulk sits on its own node, in the schematic through a ptap1 of the
       same resistance. rfmode=1 is not used.
     - ``make crossings``: substrate paths of wells and switch drains at
       half and twice the estimate and at 1/(w Cj), bw_2g0, bw_1g0,
       rl_2g0 and f_high at tt and ff_cold (doc/crossings.md);
       tests/test_extracted.py known answers
     - yes
   * - E5
     - The unit's Q only reads back the assumed series resistance. With
       fewer tap strips a finger is fed from one end (R/3, not R/12), and
       the extracted netlist wrote every unit with sixteen fingers
       whatever was drawn. A 30 ohm error moves bw_1g0 by 8 to 12%.
     - extracted rows and model agreement
     - The unit's resistance is computed once in layout/varbank.py from
       the drawing, with each finger's feeding as drawn, and written in
       the drawn records, from which the extracted netlist takes the
       finger count and width. The own netlist stops when the
       schematic's tap values differ from the drawing by more than 1%.
       The n-well sheet resistance is swept from half to twice its value
       with a temperature coefficient.
     - ``make crossings``, n-well sweep; ``make unitq``;
       tests/test_extracted.py
     - yes

7. Review of the substrate taps moved from the wells
----------------------------------------------------

The first drawn bank of eight-finger units kept a substrate tap strip
0.95 um from each well, as the plan's layout section asked, and its wells'
paths came out near the resistance of most loss. The change put every
strip 10 um or more from the n-wells, on the switch's far side, and cut the
switch rows to thirteen fingers. One reviewer, who had only the
specification, the plan and the change with the figures of the drawn bank,
worked cases through it by hand before it was built. The findings are given
below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 20 5

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - F1
     - With the wells' paths alone f_high at ss_hot stays under the
       2.075 GHz of tune_high_wiring at half, once and twice the estimate
       (2.064 to 2.071 GHz), and it is lowest at half the estimate, which
       the plan swept for bw_2g0 only.
     - tune_high_wiring
     - The substrate sweep runs tune at ss_hot and ff_hot_cmax as well,
       with tune_high_wiring. The drawn change gives 2.091 GHz at ss_hot
       at the estimate.
     - ``make crossings``, substrate sweep (doc/crossings.md); tune at
       ss_hot and ff_hot_cmax in the sign-off run
     - yes
   * - F2
     - A row of thirteen fingers keeps seven drains, one on the row end,
       so the drain junction on Xk may not shrink and the 0.006 mS of
       trim may buy nothing.
     - tune_high_wiring, 1.5 GHz trim
     - Measured rather than assumed: the drawn rows of thirteen fingers
       carry 6.03 um2 of drain a row against 6.12 um2 with fourteen, and
       with the strips moved f_high at ss_hot rose from 2.070 to 2.088 GHz
       (tune bench, extracted core, the same strip formula).
     - tune at ss_hot on the extracted core; trim check of design/table.py
     - yes
   * - F3
     - The one-sided strip formula ignores spreading beyond the footprint.
       At 10 um it overstates the wells' paths by 2 to 14 times (a 2-D
       solve of the sheet gives 12 to 21 kohm against 24 to 289 kohm), and
       it leaves out the coupling between wells on untapped epitaxial
       layer.
     - bw_2g0 and the 1.5 GHz trim optimistic
     - layout/extracted.py now solves the epitaxial sheet on a 0.5 um
       grid over the drawn footprints and strips, with even injection for
       each junction's own path and the couplings between all wells and
       switches as a resistor network. It gives 13 to 21 kohm for the
       wells' own sideways paths, as the review did.
     - tests/test_extracted.py (strip cases with known answers, spreading,
       two coupled footprints); loss bench and ac on the extracted core
     - yes
   * - F4
     - With the well paths opened 0.190 mS remained, against the 0.11 mS
       booked outside the wells. The switch bulk paths that the change
       moves were neither recomputed nor reported.
     - offstate_2g0, bw_2g0 margin
     - The switch paths come from the same network as the wells. The loss
       is split by item on the final core (doc/failures.md, section 24),
       and the switch strip was moved beyond the hold resistor, 13 um from
       the far fingers, which cut the loss at RFIN from 0.325 to 0.241 mS
       (loss bench, tt).
     - loss bench at every corner; substrate sweep at half and twice
     - yes
   * - F5
     - Strips between bands that face the switch rows would lie within
       10 um of the neighbouring well corners.
     - layout and estimate disagree
     - The strips between bands carry Activ only from the switch's tap
       strip outwards and are Metal1 alone beside the wells and switches.
       layout/varbank.py stops if a strip lies within 10 um of a well or
       if the switch's far fingers lie more than 20 um from it (LU.b).
     - layout/varbank.py checks; KLayout DRC and LVS of the drawn core
     - yes

8. Review of the two-band amendment
-----------------------------------

The plan gained its two-band section after AC runs of the extracted core on
two coil pairs at the five corners. One reviewer, who had the
specification, the plan and those runs, worked cases through it by hand
(G1 to G3). H1 came from a reading of the extracted netlist. The findings
are given below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 20 5

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - G1
     - 0.35 pF of lossless capacitance at band B's RF pin puts the lowest
       code at 1.45 GHz with the top held at 2.80 GHz, above band B's
       1.40 GHz edge.
     - band B's lowest edge
     - Cx bounded by (C_high + Cx) / (C_low + Cx) of 4.0 or more at the
       worst corners. With a 0.10 pF part of plus or minus 0.05 pF the
       lowest code reached 1.398 GHz at ss_cold_cmin, but the tolerance
       moved the 2.70 GHz setting's centre by about 65 MHz for 4 MHz of
       bandwidth, so no Cx is fitted (doc/failures.md, section 27).
     - tune of band B at ss_cold_cmin and ss_hot with Cx at both
       tolerance limits (scratch AC runs of the extracted core, recorded
       in doc/failures.md); rows tune_b_low and tune_b_high_wiring at
       every corner
     - yes
   * - G2
     - The series coil's loss was counted with the source, and the all-off
       code budgeted instead of the 2.70 GHz setting, so the planned pair
       leaves band B's top at about 263 to 269 MHz.
     - bw_b2g70, rl_b2g70
     - Budget on the 50 ohm share against f/Q and the off-state share at
       the 2.70 GHz setting. The split by item at tt and ff_hot_cmax is
       recorded in doc/failures.md (section 26), and the pair is chosen
       on the 50 ohm share at the worst corner (section 27).
     - loss runs of the extracted core at 2.7 GHz, item by item; ac_b of
       signoff/pirf2.toml at five corners
     - yes
   * - G3
     - Hold resistors, tuning feed, output block and gate feeds yield
       about 0.01 mS, and a longer rhigh hold of the same width gains
       nothing, while doubling the feed breaks the 10 us retune.
     - band B's top, retune time
     - The feed stays at 67 kohm. The bank's candidates (strip, switch
       width, hold of 200 kohm in eight minimum-width pieces, shielded
       output block) were scored in loss runs at band B's top at
       ff_hot_cmax (doc/failures.md, section 28). The hold gained
       nothing, because rhigh is drawn at its minimum width already.
     - loss runs of the candidates; the main bench's tank_settle_mv on
       both bands at tt
     - yes
   * - H1
     - Magic merges the substrate with VSS, so wiring over bare substrate
       reaches the extracted netlist as a lossless capacitance, which
       makes the upper settings optimistic.
     - bw_2g0, band B's top
     - layout/wiring.py splits each RF net's capacitance to VSS from the
       drawing, the bare part gets its path from the epitaxial-sheet solve
       in layout/extracted.py, and the Metal1 shield was carried round the
       coupling block and under the open space above the resistor bank
       where that was cheap (README, section 4). With the paths the 1.5 GHz
       trim is 0.151 mS, under its 0.2 mS budget, so the rows are still
       judged on the netlist without them, and the item stands open in
       signoff/pending until the rest of the wiring is shielded
       (doc/failures.md, section 33).
     - tests/test_extracted.py (plates over bare substrate, over a shield
       and half over); loss bench at 2.0 and 2.7 GHz with and without the
       paths (README, section 4); settings search on the netlist with the
       paths
     - partly

9. Review of the switch strip at the latch-up limit
----------------------------------------------------

The first change for band B's top moved the varactor switches' substrate
tap strip 7 um further out, so that the off switch drains lose less. One
reviewer, who had only the specification, the plan and the change, worked
cases through it by hand before it was drawn. The findings are given
below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 20 5

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - J1
     - 13.07 um plus the 7 um move puts the far switch fingers 20.07 um
       from the strip, over LU.b, and the kit's deck passes a row of
       fingers once any part of its Activ is in reach.
     - latch-up rule broken unseen
     - Strip placed 19.5 um from the far Activ edge of the rows, and
       layout/varbank.py checks the far edge of every row and prints it.
     - tests/test_varbank.py (20.00 um passes, 20.01 um fails, rows in
       both orders, no rows); make gds
     - yes
   * - J2
     - The change's own table shows a hold with no capacitance gaining up
       to 0.030 mS at high resistance, so "no hold change" did not follow.
     - band B's top
     - A 200 kohm hold of eight minimum-width rhigh pieces was scored and
       gained nothing (doc/failures.md, section 28), because rhigh is
       already at its minimum width.
     - loss run of the hold candidate at band B's top, ff_hot_cmax
     - yes
   * - J3
     - The move raises the path under wiring that lies in the
       low-resistance regime, so the net gain was not shown.
     - band B's top, bw_2g0
     - Rescored with the wiring's substrate paths in the netlist: the
       strip still gains 0.011 to 0.024 mS at band B's top over the
       sweep from half to twice the estimate.
     - loss runs with the paths at half, once and twice the estimate
     - yes
   * - J4
     - Loss was converted at 150 MHz a mS at the 2.0 GHz setting, where
       the tank gives about 175.
     - bw_2g0 shifts understated by 14%
     - Shares converted at 1/(2 pi C) from each run's own capacitance
       (doc/failures.md, sections 26 and 28).
     - ac bench's bw_2g0 on the drawn core
     - yes
