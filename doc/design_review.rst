Design review
=============

The architecture plan was reviewed by reading, before any circuit existed, against the
specification alone, and the first block netlists were read and their block benches run at
tt, ss_cold and ff_hot. A second reading of the plan added cases C1 to C3. Each finding below
has the failing case that showed it, its severity, the fix taken and the test or run that
covers it. "Exists" says whether that test or run is in the project now.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 17 5

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - F1
     - The search keeps the highest code with V_OD above the comparator threshold, so the
       residual lies up to a whole step on one side; 3.75 mV of comparator offset and a
       4.5 mV step give 2.75% at tt.
     - fatal
     - One more I_T unit sinks from OUTN while DONE is low, which moves the search by half a
       step (``sm_trim``).
     - ``offset.residual_pct`` on 20 seeds; the ``mac`` search with the same shift; logic
       bench cases at ±0.01 mV around code boundaries
     - offset, mac: yes; logic bench: no
   * - F2
     - ``trim``, ``offset`` and ``ripple`` had no full-scale points, so a percentage could
       only be of a nominal 300 mV (false fail at ff_hot, hidden shortfall at ss_cold).
     - serious
     - Every bench that prints a percentage runs both full-scale points at DC and divides by
       its own V_FS.
     - ``trim.range_pct`` at every corner; measurement test that scales every V_OD by 0.88
     - yes
   * - F3
     - The trim range had 0.5% of margin; an IREF fed through 10 MOhm or a 312 mV full
       scale took it under 15%.
     - fatal
     - I_T = 44 nA (range 17%, step 1.1%), IREF fed through 100 MOhm in every bench.
     - ``trim.range_pct``, ``trim.max_step_pct``; ``mac.full_scale_mv`` at tt
     - yes
   * - F4
     - A grid paired with its mirror image hid an input offset shared by every channel
       (0.08% on the grid against 6% at one point).
     - fatal
     - Grid re-paired (channels 0 and 2 on (x_a, w_b), 1 and 3 on (x_b, w_a)); column model
       50 MOhm; V(IN) at 0.6 V or less; one ``system`` point with equal weights.
     - Measurement test with a shared input offset of 0.02, which reads above 0.5%;
       ``mac.error_pct`` and ``system.mac_error_pct``
     - yes
   * - F5
     - With the standing level and linear part of h left in, the loads carried 29 to 35 uA a
       side and the outputs fell to 0.38 V at ss_cold.
     - fatal
     - The affine part of h is removed inside each ``sm_sac`` before the output copy.
     - ``mac.min_output_v`` at every corner; ``system`` at ss_cold
     - yes
   * - F6
     - The array budget left out the spline branches; 366 to 374 uW at tt.
     - fatal
     - Unit input 0 to 1 uA (k = 0.25) with output gain 8.
     - ``power.total_uw`` at tt
     - yes
   * - F7
     - Small inner devices for a 5 ns node rule put the offset before trim outside the trim
       range on some seeds.
     - serious
     - Inner nodes may take 10 ns; each output copy matched to 4%; every branch keeps a
       standing current.
     - ``offset.pretrim_pct`` on 20 seeds; ``settling.time_ns``; a 20-seed ``sm_sac`` run
     - offset, settling: yes; ``sm_sac`` seeds: no
   * - F8
     - Reset hold counted from VDD within range while start-up counts from 90% of VDD.
     - minor
     - RST_N held 10 us after VDD reaches 90% and after IREF is valid.
     - ``startup`` with both cases; one ramp-into-calibration run at ff_hot, recorded
     - startup: yes; ramp run: no
   * - F9
     - ``trim.max_step_pct`` is judged without mismatch and cannot see the step at codes 15
       to 16.
     - minor
     - ``offset`` prints each seed's step at codes 15 to 16.
     - ``offset.msb_step_pct`` on 20 seeds
     - yes
   * - F10
     - The output pole alone settles in 95 ns at tt, so the 100 ns stretch row cannot be met.
     - minor
     - Settling budget of about 175 ns at ss_cold; stretch row printed as unmet.
     - ``settling.time_ns`` at tt and ss_cold
     - yes
   * - F11
     - The CPU estimate left out faults, the model and the array's own configuration.
     - minor
     - About 90 CPU minutes, spread by signoff over the cores.
     - CI wall time in each closing note
     - yes
   * - F12
     - At 0 A the column's resistance draws V(IN)/R out of IN, and without a standing bias IN
       falls towards VSS and takes 300 ns to recover.
     - serious
     - ``sm_input`` carries a standing bias of 1.6 uA, cancelled in its copies, with a
       regulating loop.
     - The 2 uA to 0 A edge of ``settling``; the input loop in ``stability``
     - yes
   * - F13
     - A trim bit built to source into OUTP raises V_OD with the code and the search runs to
       the end of the range.
     - serious
     - Bit k sinks from OUTP when set and from OUTN when clear.
     - ``trim`` prints V_OD at codes 0 and 31 with their signs; the planted fault with the
       MSB gates exchanged fails ``trim_step``
     - yes
   * - F14
     - With positive spline offsets only, no three-spline h keeps the common mode near the
       parabola's; whether the MP DAC can place 16 linear levels was open.
     - serious
     - Signed offsets, so h(0) sits near zero; the DAC keeps every branch conducting.
     - ``sac`` h(a) sweep at ss_cold; ``wdac`` sweep of all 16 codes
     - yes

Findings on the first block netlists
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 17 5

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - L1
     - ``comparator`` offset sigma 3.90 mV at tt on 20 seeds against the 3 mV row.
     - serious
     - Input pair W=5 L=2 and nMOS latch W=2 L=1, within the 2 uA average at tt
       (doc/notes/sm_comp-offset-sizing.md).
     - ``comparator.offset_mv`` sigma at every corner: 2.37 mV tt, 1.96 mV ss_cold,
       2.72 mV ff_hot
     - yes
   * - L2
     - ``m=`` on a kit FET leaves ``mult`` at 1, so a group gets one unit's mismatch.
     - serious
     - ``mult`` set equal to ``m`` on every kit FET group of ``sm_wdac``.
     - ``wdac`` at tt on 20 seeds after the fix (recorded run, end-point INL at most 0.14
       LSB); ``weights.level_error_lsb`` on the whole macro at every corner
     - yes
   * - L3
     - The S-AC unit's output at a = 0 is 153 nA at tt but 12 nA at ss_cold, so its output
       copy nearly turns off at the grid's corners.
     - serious
     - The gain-8 copy hangs on S itself and the affine part is taken off below the output
       cascode, so no mirror node in the signal path can starve. The unit's output at
       a = 0 is 261 nA at tt, 278 nA at ss_cold and 242 nA at ff_hot.
     - ``sac`` at a = 0 at every corner; the settling edge at ss_cold
     - yes (settling row open on the extracted array)
   * - L4
     - ``sm_wdac`` keeps every margin-propagation branch conducting, so its levels are linear
       and the compressive region is unused.
     - minor
     - Stated in the README and the datasheet, with the reason (the quarter-square multiplier
       needs W linear in the code).
     - none (documentation)
     - yes

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 17 5

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - C1
     - IREF supplied 0.1 us before reset release keeps the host rules as first written, but
       the decisions then fall while the bias lines still charge, and the search ends at code
       0 or 31.
     - serious
     - RST_N held 10 us after the later of VDD at 90% and IREF valid.
     - ``startup`` case with IREF last, timed from IREF
     - yes (row open)
   * - C2
     - The grid uses weight bit 0 only in code 7, so a dead LSB passes every row.
     - serious
     - A transistor sweep of all 16 codes on each channel at 0 and 2 uA, limited to half a
       weight LSB per level.
     - ``weights.level_error_lsb`` at every corner, 0.16 to 0.20 LSB
     - yes
   * - C3
     - Phase margin taken at one input hides a regulated input loop whose gain-bandwidth
       grows with pixel current.
     - serious
     - ``stability`` reports the least margin over pixel currents of 0, 0.1, 0.5, 1 and 2 uA
       and weights of -8, 0 and +7 with the column's 1 pF.
     - ``stability.phase_margin_deg``
     - yes

Findings on the first sign-off
------------------------------

The first whole sign-off run was read against the specification, and further runs were made
at tt and ss_cold where a figure needed a cause (S1 to S11). A second reading of the revision,
against the specification and the built netlists without simulation, corrected it (V1 to
V5). The 81-point grid on 20 mismatch seeds, run after the second sign-off, gave M1.
"Exists" is yes where the test or run is in the project now. Where the fix itself
is not in the design, the cell says so, and the row stays in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 17 5

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - S1
     - ``ripple`` at tt is 2.21% by an ``.ac`` split; ``VBC`` and ``IN`` move with VDD and
       drive current through the column's 1 pF.
     - serious
     - No node that sets ``V(IN)`` takes an uncascoded current from VDD.
     - ``ripple`` at every corner; the ``.ac`` split in the ripple note
     - split: yes, down to device groups and held lines in the array; fix: three attempts,
       none kept (the first failed the residual offset on 20 seeds, the other two did not
       lower the row at every corner), and the row stays open
   * - S2
     - The remaining 1.86% comes from ``X-`` and the DAC pedestals, each a pMOS current from
       VDD less copies of another kind.
     - serious
     - Both currents of every subtraction come through the same kind of path, cascoded.
     - ``ripple`` at every corner
     - yes; fix: tried once with S1, not kept
   * - S3
     - ``settling`` at ss_cold is 303.7 ns, with an overshoot of 33 mV and tails of about
       100 and 340 ns from each unit's own ``NC`` node.
     - serious
     - One ``NC`` line shared by the sixteen units, with one start-up path.
     - ``settling.time_ns`` and ``settling.overshoot_mv`` at ss_cold on the redrawn array;
       ``startup``; ``offset`` on 20 seeds
     - yes; the row stays open (the branch nodes' wiring holds the overshoot)
   * - S4
     - ``h(0)`` is about 14.3 units, and the removal source exists only to take off
       ``8*h(0)``, 21 uA for the array.
     - serious
     - Every branch level lowered alike, offsets refitted, the removal source shrunk, with
       ``h(0)`` chosen together with settling.
     - ``power`` at tt; ``sac``, ``mac`` and ``settling`` at ss_cold
     - yes
   * - S5
     - Every weight stepped from -8 to +7 with every pixel at 2 uA overshoots by 8% and
       settles within 2% only after 1.1 us at tt, while the datasheet gave 244 ns.
     - serious
     - ``settling`` prints the weight-write time as a row of the project's own, and the
       datasheet gives it.
     - ``settling.weight_step_ns`` (row ``weight_step``) at every corner
     - yes
   * - S6
     - 81 points in random order are within 0.2 points of ``mac.error_pct`` on average, but
       single points reach 7.5% at ss_cold, and the 100 ns drift check misses them.
     - serious
     - ``mac`` compares each point with a sample 300 ns earlier and prints its worst point.
     - ``mac.drift_pct`` and ``mac.worst_pct`` (rows ``mac_drift`` and ``mac_worst``) at
       every corner
     - yes
   * - S7
     - ``I_REF`` at ±20% after calibration shifts the output by about 20% of full scale with
       every weight at -8, which calibration at code-0 weights cannot see.
     - minor
     - The datasheet states ``I_REF``'s tolerance as a requirement on the host, with the
       shift per percent.
     - ``make records`` (``iref_tolerance``) at tt
     - yes
   * - S8
     - ``I_REF`` absent at reset release: the search ends at code 0, ``DONE`` rises, and the
       output keeps about 21% of offset once ``I_REF`` arrives.
     - minor
     - The datasheet says that ``DONE`` marks the end of the search, not a valid code.
     - ``make records`` (``iref_absent``) at tt
     - yes
   * - S9
     - One pixel at 3 uA: no fold-back and no cross-talk, but the output recovers within 2%
       only 0.54 us after the pixel returns to 1 uA.
     - minor
     - The datasheet gives the over-range behaviour and its recovery time.
     - ``make records`` (``over_range``) at tt
     - yes
   * - S10
     - ``make system`` on a fresh clone stops for want of the array's extraction.
     - serious
     - The ``system`` target builds the layout and its extraction as well as the controller.
     - ``make system`` on a fresh clone
     - yes
   * - S11
     - CI took 72 minutes on a shared machine; the last unloaded run took 25 minutes.
     - minor
     - CI stays within 30 minutes on 8 idle cores, and longer sweeps are make targets with
       recorded results.
     - CI wall time in each closing note; the bench times in the note on CI wall time
     - yes; 21 min 50 s at cc2a0c3, against 39 min 48 s at 539f931 and 66 min 53 s at
       c93af24
   * - V1
     - The weight DAC's drain junctions in the n-well inject supply ripple whatever the
       cascode does, so the subtraction rule alone cannot reach 0.5%.
     - fatal
     - A ripple allotment per path at ss_cold; a standing floor of ``h`` in both DAC cores;
       output cascodes in saturation at ss_cold.
     - the ``.ac`` split per block and path; ``ripple`` at every corner
     - split: yes; DAC floor: tried with S1 and not kept, then left out because branch
       clamps on the DAC's branch nodes removed the slow weight edge without standing
       current, and tried again at 3 u0 against the MAC drift and not kept (2.87% at
       ss_cold, MAC drift note); the array's OUTN output cascodes leave saturation at
       ss_cold at full scale (ripple note), and the weight DAC's output cascodes run in
       triode at every code at ss_cold (MAC drift note), not yet mended
   * - V2
     - The overshoot, not the ``NC`` tail, holds the pixel step at ss_cold, and halving
       ``h(0)`` would make it larger.
     - serious
     - Bisect the overshoot first, and choose ``h(0)`` from a settling run at ss_cold.
     - ``settling.time_ns`` and ``settling.overshoot_mv`` at ss_cold, extracted
     - yes
   * - V3
     - One ``NC`` diode ties every unit's C to the unmatched VSS drop across the array.
     - serious
     - A slice of the reference diode in every unit; VSS and ``IB`` wide enough for a spread
       under 0.1 mV.
     - ``offset`` on 20 seeds with the redrawn array; the recorded drop estimate
     - yes
   * - V4
     - Halving ``h(0)`` saves 18 to 20 uA by the netlist and leaves about 250 uW at tt, not
       enough for 20 uW of margin under the 260 uW row.
     - serious
     - Power and settling budgeted together; the half-scale unit with a gain-16 copy as
       the fallback.
     - ``power`` at tt with ``settling`` at ss_cold on the same design
     - yes
   * - V5
     - Minor points of wording, and a host reset rule of 10 us with no margin over the
       start-up limit.
     - minor
     - The host's reset rule follows the measured start-up time with a margin.
     - ``settling.weight_step_ns`` at ss_cold; ``startup`` at every corner
     - yes
   * - M1
     - On mismatch seeds the offset moves with the pixel current, which the trim at zero
       inputs cannot see.
     - serious
     - Better-matched signal copies in ``sm_input``, ``sm_sac`` and ``sm_wdac``.
     - ``mac_error_seeds`` on 20 seeds
     - test: yes; fix: three attempts, row open

Planted faults
--------------

Each fault is a patch under tests/faults/ that signoff applies to a copy of the project.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Patch
     - Slip
     - Caught by
   * - trim_msb_swapped.patch
     - The gates of the trim MSB pair exchanged, so bit 4 sinks from the wrong side.
     - ``trim_step`` in signoff/skymargin.toml
   * - layout_missing_via.patch
     - The via1 from every source and drain strip to its track left out of the array script.
     - LVS in signoff/sm_array.toml
   * - sac_offset_sized_wrong.patch
     - One reference-branch source of every S-AC unit drawn with too few fingers.
     - ``model_agreement`` in signoff/skymargin.toml
   * - cal_wrong_sense.patch
     - The controller keeps the trial bit on the wrong comparator sense.
     - ``logic_bench`` in signoff/skymargin.toml
