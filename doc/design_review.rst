Design review of the channel plan
=================================

The plan was reviewed before any transistor was sized, by reviewers who saw only the specification, the locked
limits and the plan. They worked concrete cases by hand and reported only faults they could show. The table
keeps each finding with the fix that went into the plan and the bench or run that now covers it. A second
review, of the drawn core and the model, added rows 11 to 18, and a third, of the plan for the pole-zero-cancelled
shaper with selectable peaking, rows 19 to 22. Figures in rows 1 to 10 are from the first cut's schematic, in its
sign-off run ``signoff run signoff/channel.toml``, unless a row names another run. Figures in rows 19 to 22 are
from ``signoff run signoff/channel.toml`` of commit 75b0eb3 (extracted core, schematic shaper, buffer and bias),
which ended SIGNOFF PASS, unless a row names another run; the README has the current figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Shaper stage 1 as a CR with a gain of 37 jumps by up to 1.85 V at full scale and clips above half of full
       scale, so full scale and nonlinearity fail in both ranges.
     - high
     - Stage 1 gain 14, the remaining gain of 2.7 in a multiple-feedback two-pole stage 2.
     - ``transfer`` at every corner. Runs at twice full scale outside CI (``make overrange``, typical and slow,
       extracted core, with the pole-zero shaper, whose stage 1 has a gain of 21): stage 1 falls by 1.51 V
       from 1.52 V at typical and by 1.36 V from 1.37 V at the slow corner, within 10 mV of ``vss``, the end of
       its swing. The differential peak is 2.013 and 2.020 V at typical and 1.839 and 1.833 V slow (low and
       high range), 0.6 to 1.2% above twice the full-scale peak. Twice full scale is the edge of the range;
       the first cut, with a gain of 14, had 0.4 V to spare there.
   * - 2
     - Noise added after the shaper (the buffer's resistors over a 10 MHz band) was not budgeted and gives about
       990 e in the high range at 85 C.
     - high
     - Buffer of 25 and 50 kOhm with 2 pF across each feedback resistor, and a post-shaper line in the budget.
     - ``noise`` prints each block's share. The share after the shaper is 644 e in the high range at the fast
       corner, over the plan's 280 e line; the high range totals 1667 e there, inside 1800 e.
   * - 3
     - The 2.2 mA PMOS source mirrors ``ibias`` with a ratio of up to 110, so the reference noise appears in the
       input branch and ENC reaches 1170 to 2620 e.
     - high
     - Gates of the source and the sink low-passed locally (rhigh and MIM, poles at 420 and 840 Hz from the
       kit's typical values).
     - ``noise``: the source and sink share (with their references and gate filters) is 404 e (low range)
       and 422 e (high range) at the fast corner, above the plan's 260 e line and inside the total.
   * - 4
     - With tau = 0.455 us and the amplifiers' delay, peaking reaches 1.25 to 1.27 us at the slow corner.
     - high
     - RC products of 0.41 us in the plan. The built channel needed 0.389 us, because the charge amplifier
       rises more slowly than planned (see ``doc/failures/channel-peaking-and-ratio.md``).
     - ``transfer`` peaking rows at every corner: 0.82 to 1.18 us on the first cut, 0.815 to 1.173 us with
       the pole-zero shaper. The five crossings of the corners: ``doc/crossings.md``.
   * - 5
     - tau_f = 140 us gives 82.6 us at the fast corner, below 100 times the peaking time.
     - medium
     - tau_f = 170 us from 9.44 MOhm rhigh units, 9 and 3 in series.
     - ``transfer`` prints ``tau_f_us`` and ``tau_f_high_us`` at every corner: 174 and 167 us at typical,
       84.5 and 94.6 us at the fast corner. The effective decay of the low range there is just under 100 times
       its 0.855 us peaking time, although R times Cf of the kit's values is 100 us; listed as ``tau_f_fast``.
       ``startup`` row: 8.7 ms at the slow corner.
   * - 6
     - A rising test-pulse step injects charge of the holes' sign and saturates stage 1.
     - medium
     - Calibration on the falling edge of ``tp``, ``cal`` switched only at 0 V, and every pulse bench checks
       the sign of ``outp - outn``.
     - ``ratio`` injects through the calibration path on the falling edge; ``transfer``, ``ratio`` and
       ``noise`` turn a wrong sign into a failing figure.
   * - 7
     - The 85 MOhm rhigh line carries 2.3 pF to its body, so its noise at ``in`` is about 13 times the lumped
       value.
     - medium
     - Budgeted. Each resistor is built of separate 9.44 MOhm unit instances with bodies to ``vss``.
     - ``noise``: the feedback resistors give 190 e (low) and 269 e (high) at the fast corner, as budgeted.
   * - 8
     - With ``in`` open the high range's loop crosses near the fold node's pole and keeps about 40 degrees.
     - medium
     - Stability with ``in`` open is printed in both ranges; no capacitor on ``out`` was needed.
     - ``stability`` prints ``pm_csa_open_low_deg`` and ``pm_csa_open_high_deg``: at least 65 and 44 degrees
       over the three corners. These have no row.
   * - 9
     - The input device's thermal noise is 0.66 nV/rtHz, not 0.55 nV/rtHz.
     - low
     - Width chosen by ``.noise``: 4800 um as 16 instances of 300 um, because the kit's per-instance gate
       resistance made a single instance read 1.58 nV/rtHz (``tb/blocks/csa.sp``, typical, schematic).
     - ``noise``, input device share.
   * - 10
     - A 1.0 V differential peak is 0.5 V on each output, and the buffer's reference resistor draws about 7 uA
       of signal current from ``vref``.
     - low
     - Buffer sized for 0.5 V a side at 3.0 V and -40 C; ``vref`` driven by a follower with about 380 ohm
       (``tb/blocks/bias.sp``, typical, schematic).
     - ``transfer`` at the slow corner; ``tb/blocks/out_buffer.sp`` and ``tb/blocks/bias.sp``.
   * - 11
     - The drawn ``csa`` could pass on the schematic alone, with no check of its DRC, LVS and extraction, and
       20 fF between ``in`` and ``out`` would take the fast corner's gain ratio from 3.955 to about 3.926.
     - high
     - ``signoff/csa.toml`` of kind analog (DRC, LVS, extraction, the gain ratio of the core alone), and every
       channel bench on the extracted core. The ratio was centred again on the extraction.
     - ``signoff run signoff/csa.toml``; every row of ``signoff/channel.toml`` on the extracted core.
   * - 12
     - The 20 pF and 10 pF gate-filter capacitors cannot be drawn: the generator stops at 30 um a side, and
       MIM.g allows 5625 um² a device.
     - high
     - Every capacitor of the core is a unit of 30 um or less, written as separate instances; the gate
       filters are 20 and 10 units of 1 pF. The source gate's pole moved from 416.6 to 417.1 Hz (scratch run,
       typical, schematic).
     - DRC and LVS of ``csa``.
   * - 13
     - The bent 9.44 MOhm rhigh unit cannot be drawn: the generator ignores the bends and its snake option
       extracts broken.
     - high
     - Every rhigh unit is one straight bar in the netlist (2915 um for the gate filters, 3644 um for the
       feedback) and straight bars of 182.2 um joined in Metal1 in the drawing, which LVS merges in series.
       An extracted feedback unit simulates 11.806 MOhm against the netlist's 11.800 MOhm (scratch run,
       typical, extraction of the resistor group alone).
     - LVS of ``csa``; ``transfer`` prints the feedback time constant over the peaking time at every corner.
   * - 14
     - The planted fault in ``csa_feedback`` stops failing once ``csa`` is extracted, because the
       extraction comes from the unchanged drawing.
     - medium
     - The circuit fault moved to the shaper, which stays schematic. It was first a wrong Ca' unit; with the
       pole-zero network it is a slip in the network (row 19). The layout has its own fault, a TopMetal1 strap
       that stops short of two high-range units.
     - The faults check of both configurations (``spec:baseline_high`` and ``lvs``).
   * - 15
     - The stability bench breaks the charge amplifier's loop on its instance line in ``.subckt csa``, which
       the flat extracted netlist does not have.
     - medium
     - On a flat ``csa`` the probe splits ``out`` at the amplifier's own transistors: MOS devices on ``out``
       whose gate is neither ``range`` nor driven from it.
     - Phase-margin rows on the extracted core; ``tests/test_netlist.py`` and ``tests/test_stability.py`` on
       ``tests/cases/flat_csa.spice``.
   * - 16
     - A slip planted in a block that the model reads moves the model and the transistors together, so no
       model row can catch it.
     - medium
     - The model's fault goes into the Verilog-A or its parameter extraction.
     - ``tests/faults/model_damping.patch`` writes the two-pole stage's damping with q where 1/q belongs;
       its ``[[fault]]`` in ``signoff/channel.toml`` must fail ``model_low`` at every corner.
   * - 17
     - The low range decays with 84.5 us at the fast corner, under 100 times its 0.855 us peaking time.
     - medium
     - Feedback rhigh units 25% longer in both branches.
     - ``transfer`` prints ``tau_f_over_tpeak_low`` and ``tau_f_over_tpeak_high`` at every corner; the five
       crossings in ``doc/crossings.md`` (extracted core, pole-zero shaper) read 144.9 or more at 1 us.
   * - 18
     - After 10 times full scale the CR stage's undershoot holds the baseline about 70 mV low for several
       hundred us.
     - low
     - None in this shaper; the pole-zero-cancelled shaper of the next step removes it. The datasheet states
       the recovery.
     - ``make recovery`` (``doc/recovery.md``, extracted core): the deepest undershoot is 56 mV at typical,
       39 mV slow and 85 mV fast in the low range, and the output stays within 10 mV of its baseline from
       417, 572 and 281 us after 1 pC.
   * - 19
     - One unswitched network of five copies of the low-range feedback branch cancels the low range but leaves
       the high range 4.55 mV low 16 us after 400 fC, because the high branch's three-unit chain conducts
       within a few us while a nine-unit chain passes only its capacitance for tens of us.
     - high
     - The network is switched with ``range``: four low-branch copies in the low range, one low and one high
       copy in the high range, 39 rhigh units and 14 pF of the core's own units. Series switches at both ends,
       the parked copy held at a replica of ``out`` and at ``vref``. The high copy uses the 1 pF unit rather
       than the core's 1.3% larger one, which centres the gain ratio (4.008 at typical).
     - ``baseline`` rows, at most 1 mV below the baseline from 5 us to 1 ms after full scale: 0 mV in both
       ranges at every corner. Gain-ratio rows: 3.987 to 4.017, 3.985 to 4.020 under mismatch. The fault
       ``tests/faults/shaper_high_copy_chain.patch`` (nine units in the high copy) must fail
       ``baseline_high``. Recovery after 10 times full scale: ``doc/recovery.md``.
   * - 20
     - The network passes DC. The core's output sits 0.6 to 0.8 V below ``vref_q``, and that current through
       Ra would move the differential baseline by -59 to -199 mV; a stage-1 reference at the core's level
       clips stage 1 at full scale.
     - high
     - A replica of the core's output level (one finger of the input device at its current density) drives a
       matched rhigh path from ``mid2``, stage 2's input node, whose conductance follows Ra with the peaking
       code. It takes out of ``mid2`` the current that the network's DC lifts stage 1 by, so ``s`` stays at
       ``vref_q``. No servo and no second reference.
     - ``offset`` row at every corner, 30 mismatch samples: mean and 3 sigma within -11.3 and 7.4 mV
       (limit ±20). The crossings: ``doc/crossings.md``.
   * - 21
     - The buffer's pole, the core's rise and the amplifiers' poles do not scale with the peaking code, so at
       0.5 us the full-scale peak would fall to 0.85 to 0.90 of its 1 us value.
     - medium
     - The buffer's 2 pF shunt capacitors are switched out at 0.5 us. The segments of Ra, C1 and C2 are not
       binary: each setting's time constants were fitted so that full scale is 1.0 V and the peak lands
       inside its band (``doc/failures/shaper-peaking-segments.md``).
     - ``settings`` rows at every corner: full scale 0.993 to 1.007 V at typical at 0.5, 1.5 and 2 us, 0.897 to
       1.127 V over the corners; peaking time within 25% of the setting everywhere, nearest the bound at
       2 us in the high range on the fast corner (1.537 us against 1.5). At the crossing
       ``cold_fast_passives`` the high range misses at 0.5 us (0.373 us) and 2 us (1.498 us), listed in
       ``signoff/pending`` (``doc/crossings.md``).
   * - 22
     - The network's own noise was not budgeted. In the high range it carries the charge but makes the noise of
       a whole feedback network, and it adds rhigh end capacitance at ``sum1``; the high range would come
       within 2% of the 1800 e limit at the fast corner.
     - medium
     - Stage 1 won it back: Ca' 0.38 pF (a gain of 21 from ``out`` over the network's 8 pF, against 14 before),
       a nine-finger amplifier with 180 uA of tail, and its bias gate low-passed
       (``doc/failures/shaper-tail-noise.md``).
     - ``noise`` rows: the high range reads 1364, 1176 and 1565 e at typical, slow and fast, 13% under the
       limit at the fast corner. ``noise`` prints the network's share (229 e in the high range at typical,
       271 e fast) beside stage 1's and the DC path's. ENC at the other settings: ``make settings-noise``
       (datasheet).
   * - 23
     - The datasheet said a ``range`` change does not kick ``in`` and baseline rows bound rate shifts.
     - low
     - Withdrawn. The series switch injects into ``in``, and tails lift the baseline.
     - No transistor bench switches ``range`` mid-run or runs pulse trains.
