skymargin datasheet
===================

skymargin is a near-memory analog multiply-accumulate macro for a SKY130 image-sensor chip.
It takes four pixel-column currents of 0 to 2 uA and four static 4-bit two's-complement
weights, and presents the signed sum of their products as a differential voltage of about
±300 mV full scale across two res_high_po loads. The outputs drive the next ADC's 0.5 pF
sampling capacitors directly. A 5-bit trim DAC, set at start-up by the successive-approximation
controller ``sm_cal`` through a StrongARM comparator, removes the offset.

With the pixel current of channel i written as ``x_i = I_i / 1 uA - 1`` and its weight code as
``w_i = code_i / 8``, the output is

``V_OD = V(OUTP) - V(OUTN) = V_FS * sum(x_i * w_i) / 4``

so ``V_FS`` is reached at a sum of +4 (every pixel at 0 A, every weight at -8) and ``-V_FS`` at
-4 (every pixel at 2 uA, every weight at -8). Every percentage below is of the ``V_FS``
measured in the same run at the same corner.

Design
------

**S-AC unit.** The computation is shape-based analog computing (S-AC). Each of the 16
``sm_sac`` units takes one input current ``a`` and solves the margin-propagation
proto-function with three splines against a constant reference ``r``:

``sum over j = 1..3 of ([a + O_j - h]+ + [r + O_j - h]+) = C``

The offsets ``O_j`` and the hyper-parameter ``C`` are currents, and the offsets may be
negative, which lets ``h(0)`` sit near zero. Each branch current flows into its own node,
where a sink gated by the common node S takes up to ``h`` and a rectifier passes the rest
into S. The sink of ``C`` on S closes the loop, so S settles where the rectified excesses add
up to ``C``, and every sink then carries ``h``. The result is convex, with a slope that rises
towards 1 over ``a`` from 0 to 1 uA, close to ``a^2 / (2 uA)`` in its curved part.

The affine part of ``h`` is removed inside the unit, below the output cascode, and only the
curved part is copied to the loads with a gain of 8. Each branch node is held just under its
rectifier's turn-on by a clamp whose gate line (VG) is a copy of a clamp and a rectifier
stacked on S, so a branch that turns off does not pull its node to VSS and recovers quickly.

**Quarter-square multiplier.** Four units form one four-quadrant multiplier. The units with
inputs ``W+ + X+`` and ``W- + X-`` sink from OUTN, and those with ``W+ + X-`` and ``W- + X+``
sink from OUTP. For ``h(a) = a^2 / (2 uA)`` the difference is exactly
``(W+ - W-)(X+ - X-) / (1 uA)``, so the three-spline approximation of the parabola sets the
shape error. Each side carries two ``h`` terms whose inputs add to the same total, so the
affine part of ``h`` cancels in ``V_OD``. The four multipliers sum by Kirchhoff's law on the
two load nodes. Each load is 39 kOhm of res_high_po (four 9.8 kOhm segments) to VDD, and the
two loads are interdigitated in the drawn array.

**Input split.** Each ``sm_input`` holds its ``IN`` pin near 0.3 V with a regulated cascode
mirror. A standing current of 1.6 uA enters the loop and is cancelled again in the copies,
so that a pixel at 0 A still leaves the loop biased against the column's leak. The stage
gives ``X+ = I / 4`` and ``X- = (2 uA - I) / 4``, two copies of each, so that
``X+ - X- = x * 0.5 uA`` and every unit input stays within 0 to 1 uA.

**Weight DAC.** Each ``sm_wdac`` is built on the margin-propagation form with two cores of
three spline branches each. Bit k steers ``2^k`` units of about 10.4 nA into all three
branches of either the positive or the negative core (the sign bit inverted, so
``u = code + 8`` units go to the positive core, and the negative core takes the other
``15 - u`` and one extra unit). Every branch also keeps a standing current of five units, so
no branch rectifies at any code. With every branch conducting, the margin-propagation
equation reduces to ``h = (sum of branch currents - C) / 3``, which is linear in the steered
current. The output copies take ``3h`` less a pedestal of ``3 h(0)``, so that ``W+ = 3u``
units and ``W- = 3(16 - u)`` units, each 0 to 0.5 uA, with ``W+ = W-`` exactly at code 0 and
``W+ - W- = w * 0.5 uA``.

The compressive region of the log-sum-exp form, where branches drop out, is therefore not
used. This is deliberate. The quarter-square multiplier gives a product proportional to
``W+ - W-``, so any curvature in the DAC levels would appear directly in every product and
in the grid error. The ``weights`` testbench checks that all 16 levels lie on a line on each
channel.

**Trim and search.** ``sm_trim`` is a 5-bit binary-weighted current DAC on the two load
nodes. Bit k sinks ``2^k * I_T`` from OUTP when set and from OUTN when clear, with
``I_T`` of 48 nA, so its share of ``V_OD`` is ``(31 - 2 * code) * I_T * R_L``, falling
from about +21% of full scale at code 0 to about -21% at code 31 in steps of about 1.4%.
Raising the code lowers ``V_OD``. The search keeps the highest code whose output stays above
the comparator's threshold, which alone would leave up to a whole step of residual on one
side. One more ``I_T`` unit therefore sinks from OUTN while ``DONE`` is low, which raises
``V_OD`` by half a step during the search, and the selected code leaves the output within
half a step of the threshold once ``DONE`` rises. After ``DONE`` the extra unit is steered to
VDD, so the trim's bias line does not step. At either end of the range the search saturates
at code 0 or 31.

**Comparator and controller.** ``sm_comp`` is an nMOS-input StrongARM latch with a NAND SR
latch, whose inputs are OUTP and OUTN. Its clock is ``CMP_EN AND NOT CLK``, made by a kit
``and2b`` cell inside ``skymargin``, so it cannot glitch when ``CMP_EN`` changes on a rising
edge. ``sm_cal`` is the SystemVerilog controller that runs the search. Its outputs enter the
macro through kit buffer cells.

Ports
-----

``skymargin`` (spice/skymargin.spice). Logic pins swing from VSS to VDD, and each input
drives one ``sky130_fd_sc_hd__buf_2`` inside the macro.

.. list-table::
   :header-rows: 1
   :widths: 18 10 27 45

   * - Pin
     - Direction
     - Range
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - analog and logic supply, and the top of the loads
   * - VSS
     - supply
     - 0 V
     - ground
   * - IREF
     - input
     - 1 uA sourced into the pin, which sits at one lvt gate-source voltage (at most 0.6 V)
     - reference current for every block
   * - IN0 to IN3
     - input
     - 0 to 2 uA sourced into the pin, which is held near 0.3 V (at most 0.6 V)
     - pixel-column current of channels 0 to 3
   * - W0B0 to W3B3
     - input
     - logic
     - W\ *i*\ B\ *k* is bit k of the weight code of channel i, two's complement with B3 the
       sign bit, static during MAC
   * - T0 to T4
     - input
     - logic
     - trim code, T4 the most significant bit, from ``TRIM[4:0]`` of ``sm_cal``
   * - DONE
     - input
     - logic
     - from ``sm_cal``, low during the search, which turns on the half-step unit
   * - CLK
     - input
     - logic, 10 MHz
     - clock of the comparator gate, the same clock as ``sm_cal``
   * - CMP_EN
     - input
     - logic
     - from ``sm_cal``, and the comparator evaluates while it is high and CLK is low
   * - CMP
     - output
     - logic
     - comparator decision, high when ``V_OD`` lies above the comparator's threshold
   * - OUTP, OUTN
     - output
     - about ±300 mV differential, each node between its lowest output voltage (in the
       printed figures below) and VDD
     - differential MAC output, 39 kOhm to VDD on each side, for 0.5 pF each

``sm_cal`` (rtl/sm_cal.sv).

.. list-table::
   :header-rows: 1
   :widths: 18 10 27 45

   * - Pin
     - Direction
     - Range
     - Function
   * - CLK
     - input
     - 10 MHz
     - controller clock, rising edge
   * - RST_N
     - input
     - active low
     - reset, asserted asynchronously and released through two flip-flops
   * - CMP
     - input
     - logic
     - comparator decision from ``skymargin``, sampled at the rising edge
   * - TRIM[4:0]
     - output
     - 0 to 31
     - trim code to T4 to T0, 16 during reset
   * - CMP_EN
     - output
     - logic
     - comparator enable, high for one cycle per bit
   * - DONE
     - output
     - logic
     - high once the code is set, and from then on

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - Parameter
     - Value
     - Note
   * - Supply VDD
     - 1.62 to 1.98 V
     -
   * - Temperature
     - -20 to 85 C
     -
   * - Pixel current into IN0 to IN3
     - 0 to 2 uA
     - from a column source of at least 50 MOhm in parallel with 1 pF
   * - Reference current into IREF
     - 1 uA, held within ±0.5% of its value at calibration
     - see Host conditions; simulated from a source of 100 MOhm in parallel with 1 pF
   * - Load on OUTP and on OUTN
     - 0.5 pF each, to VSS
     - the ADC's sampling capacitor
   * - Clock CLK
     - 10 MHz
     - shared by ``sm_cal`` and the comparator gate
   * - Reset hold
     - RST_N low after the later of VDD reaching 90% of its final value and IREF becoming
       valid, for the start-up time of the ``startup`` row with a margin (see Calibration)
     - the search reads only the comparator's own offset while the bias lines charge
   * - Inputs during calibration
     - every pixel at 0 A and every weight at code 0 while DONE is low
     - every product is then zero, so ``V_OD`` is the offset alone

Operation
---------

Once ``DONE`` is high, the host writes the weights on the W pins and applies the pixel
currents. The trim code holds until the next reset. The search runs once after each reset,
so a later change of temperature or supply is not tracked.

The ADC must wait before it samples ``V_OD``, and the wait depends on what changed last:

- after a change of the pixel currents, the settling time of the ``settling`` row
  (``settling.time_ns``). The locked 200 ns row is judged on this pixel step alone.
- after a weight write, the weight-write time of the ``weight_step`` row
  (``settling.weight_step_ns``), which is about twice as long. Every weight stepped from
  -8 to +7 with every pixel at 2 uA and back takes 715 ns at tt and 780 ns at ss_cold in
  run C (Results) to come within 2% of the step, because the DAC cores run on units of about
  10 nA.

Calibration
-----------

The host holds every pixel at 0 A and every weight at code 0 and releases RST_N. A reset
asserted at any time returns ``TRIM`` to 16 and starts the search again at the next
release. Each trial code has 1.5 cycles (150 ns) to settle before the comparator decides,
and the controller reads the SR latch at the next rising edge while the StrongARM is in
reset. Rising edges of CLK are counted from 0 after the release.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Rising edge
     - Action
   * - 0 to 1
     - reset synchroniser
   * - 2
     - trial code 10000, ``CMP_EN`` low
   * - 3
     - ``CMP_EN`` high, and the comparator evaluates in the low phase of CLK
   * - 4
     - ``CMP`` read, the trial bit kept when ``CMP`` is 1, the next trial bit set
   * - 5 to 12
     - the same for bits 3 to 0, two cycles a bit
   * - 13
     - ``DONE`` high, ``CMP_EN`` low from then on

``DONE`` marks the end of the search. It does not show that the selected code is valid,
because the search also ends, and raises ``DONE``, when ``I_REF`` was absent (see Host
conditions).

The host holds ``RST_N`` low, counted from the later of VDD at 90% and ``I_REF`` valid, for at
least 1.25 times the worst start-up time of the ``startup`` row (``startup.time_us``) in the
results table. In run C (Results) the worst start-up time is 9.97 us (ss_cold, I_REF
last), so the host holds ``RST_N`` low for at least 12.5 us.

Host conditions
---------------

These runs record how the macro behaves when the host leaves its operating conditions. They
are made by ``make records`` (``signoff sim benches/records/records.toml ... --corner tt``)
outside CI, on the design named in the Results section's run table as run H.

**Reference current.** The input stage's mid-scale of 1 uA is a copy of ``I_REF``, so an error
of ``I_REF`` moves every ``x`` alike, and calibration at code-0 weights cannot see it. With
every weight at -8, the output moves by 0.96% of full scale for each percent of
``I_REF`` error after calibration (midpoint of the +4 and -4 points +52.8 mV at +20%
and -52.8 mV at -20%), and full scale itself changes by +1.4% and -1.9%. The
host must therefore hold ``I_REF`` within ±0.5% of its value at calibration, which keeps the
shift to about 0.5% of full scale, the share of the MAC error that the architecture plan
gives to residual offset. Calibration was made at 1 uA, and the windows were 1.5 us long
(the largest change over their last 300 ns was 1.3 mV).

**Reference absent at reset release.** If ``I_REF`` is missing when ``RST_N`` is released,
both outputs sit at VDD (1.800 V each just before ``I_REF`` arrives, at a VDD of 1.8 V), the
comparator reads the same on every trial, and the search ends at code 0. ``DONE`` still
rises, 1.35 us (14 cycles) after the release. ``DONE`` therefore marks the end of the search, not a
valid code. Once ``I_REF`` arrives, the output keeps 57.1 mV (measured 16 us after it arrives,
20.9% of full scale) of offset until the next reset.

**One pixel over range.** With one pixel at 3 uA (``x`` = 2) and its weight at -8, the
output moves 1.75 times as far from its level at 1 uA as at 2 uA. The input stage compresses
past full scale but does not fold back. Cross-talk into the other three channels, read as
the change of ``V_OD`` when that pixel goes from 1 to 3 uA with its own weight at 0 and the
other channels at 2 uA and weight -8, is 0.002% of full scale. When the pixel returns from
3 uA to 1 uA, the output is within 2% of that step after 787 ns, against 355 ns for a return
from 2 uA (2% of each step, the ``settling`` row's rule). Full scale in this run was read
as four times one channel's step, 272 mV.

Results
-------

The corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and capacitors
high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). Mismatch rows use 20
fixed seeds at tt. Every macro testbench simulates the whole macro on the kit's devices,
with ``sm_array`` from its Magic extraction (capacitance only, fingers merged back into the
schematic's multi-finger devices) and every other block from its schematic with estimated
wire loads. This is "extracted array" in the table. ``sm_cal`` runs as RTL in d_cosim
(Icarus) where the table says so.

Each figure is the value of its row in ``spec/values.csv`` of the run in the Run column.
The whole sign-off writes that file into build/signoff/skymargin/spec/, and ``signoff sim``
into the spec/ folder of its ``--out`` folder.

.. list-table::
   :header-rows: 1
   :widths: 12 78 10

   * - Run
     - Command and design
     - Output folder
   * - C
     - ``.ci/run`` on a clean clone at 8d6fa50, from 20:03 UTC on 2026-12-24 (62 min 43 s), whose
       ``signoff run signoff/skymargin.toml`` ended SIGNOFF OPEN with the four rows of
       signoff/pending open
     - build/signoff/skymargin
   * - H
     - ``make records`` at tt on the design of run C (Host conditions), with ``over_range``
       run again by ``signoff sim benches/records/records.toml over_range --corner tt`` after
       its last window was lengthened to 3 us
     - build/records


.. BEGIN RESULTS

This table is generated by ``make results`` (doc/results.py) from build/signoff/skymargin/report.json of the CI run on a clean clone at 8d6fa50
and spec/values.csv beside it. That run ended SIGNOFF OPEN. A row with samples
gives its worst sample or statistic at each corner.

.. list-table::
   :header-rows: 1
   :widths: 34 16 10 10 10 20

   * - Row (figure)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Status
   * - ``function_tt`` (``system.mac_error_pct``)
     - ≤ 6% at tt
     - 2.10%
     -
     -
     - met
   * - ``function`` (``system.mac_error_pct``)
     - ≤ 6%
     - 2.10%
     - 2.44%
     - 2.31%
     - met
   * - ``cal_cycles`` (``system.cal_cycles``)
     - ≤ 40 cycles
     - 14.0 cycles
     - 14.0 cycles
     - 14.0 cycles
     - met
   * - ``mac_error`` (``mac.error_pct``)
     - ≤ 6%
     - 0.98%
     - 1.02%
     - 1.24%
     - met
   * - ``mac_error_stretch`` (``mac.error_pct``)
     - ≤ 4% at tt
     - 0.98%
     -
     -
     - missed (stretch)
   * - ``full_scale`` (``mac.full_scale_mv``)
     - ≥ 270 mV and ≤ 330 mV at tt
     - 273 mV
     -
     -
     - met
   * - ``residual_offset`` (``offset.residual_pct``)
     - ≤ 3%
     - 2.48%
     -
     -
     - met
   * - ``pretrim_offset`` (``offset.pretrim_pct``)
     - ≤ 15%
     - 19.7%
     -
     -
     - missed (stretch)
   * - ``comparator_offset`` (``comparator.offset_mv``)
     - ≤ 3 mV
     - 2.37 mV
     -
     -
     - met
   * - ``trim_range`` (``trim.range_pct``)
     - ≥ 15%
     - 20.9%
     - 20.0%
     - 22.6%
     - met
   * - ``trim_step`` (``trim.max_step_pct``)
     - ≤ 1.5%
     - 1.35%
     - 1.29%
     - 1.46%
     - met
   * - ``supply_ripple`` (``ripple.output_pct``)
     - ≤ 0.5%
     - 1.69%
     - 1.96%
     - 1.54%
     - open
   * - ``settling`` (``settling.time_ns``)
     - ≤ 200 ns
     - 365 ns
     - 355 ns
     - 379 ns
     - open
   * - ``settling_stretch`` (``settling.time_ns``)
     - ≤ 100 ns at tt
     - 365 ns
     -
     -
     - missed (stretch)
   * - ``power`` (``power.total_uw``)
     - ≤ 260 uW at tt
     - 259 uW
     -
     -
     - met
   * - ``stability`` (``stability.phase_margin_deg``)
     - ≥ 45 degrees
     - 48.5 degrees
     - 48.5 degrees
     - 48.7 degrees
     - met
   * - ``startup`` (``startup.time_us``)
     - ≤ 10 us
     - 7.87 us
     - 9.98 us
     - 7.57 us
     - met
   * - ``model_agreement`` (``model.agreement_pct``)
     - ≤ 1.5%
     - 0.38%
     - 0.58%
     - 0.53%
     - met
   * - ``logic_bench`` (``logic.failures``)
     - ≤ 0 failures at tt
     - 0.00 failures
     -
     -
     - met
   * - ``logic_reset`` (``logic.unknown_outputs``)
     - ≤ 0 outputs at tt
     - 0.00 outputs
     -
     -
     - met
   * - ``flow_routing`` (``flow.route_violations``)
     - ≤ 0 violations at tt
     - 0.00 violations
     -
     -
     - met
   * - ``flow_setup`` (``flow.setup_slack_ns``)
     - ≥ 0 ns at tt
     - 37.8 ns
     -
     -
     - met
   * - ``flow_hold`` (``flow.hold_slack_ns``)
     - ≥ 0 ns at tt
     - 0.18 ns
     -
     -
     - met
   * - ``mac_error_seeds`` (``mac.error_pct``)
     - ≤ 6% at tt
     - 8.72%
     -
     -
     - open
   * - ``mac_worst`` (``mac.worst_pct``)
     - ≤ 6%
     - 2.66%
     - 2.94%
     - 3.16%
     - met
   * - ``mac_drift`` (``mac.drift_pct``)
     - ≤ 2%
     - 2.05%
     - 3.02%
     - 2.11%
     - open
   * - ``weight_step`` (``settling.weight_step_ns``)
     - ≤ 1171 ns
     - 715 ns
     - 781 ns
     - 645 ns
     - met
   * - ``weight_levels`` (``weights.level_error_lsb``)
     - ≤ 0.5 weight LSB
     - 0.20 weight LSB
     - 0.12 weight LSB
     - 0.20 weight LSB
     - met
   * - ``model_error`` (``model.error_pct``)
     - ≤ 6%
     - 1.36%
     - 1.25%
     - 1.54%
     - met
   * - ``logic_reset_netlist`` (``flow.unknown_outputs``)
     - ≤ 0 outputs at tt
     - 0.00 outputs
     -
     -
     - met

.. END RESULTS

The offset before trim spans -20.1% to +17.6% signed over the 20 seeds of run C, against
the 15% of the ``pretrim_offset`` stretch row. No seed ends at a range limit. Sample 15
(-20.1%) takes code 3, and samples 14 and 17 take code 30. The spread before trim is about
twice its budget, so the residual row depends on the trim range on the outer seeds (note on
the residual offset's draws).

The same runs print these figures beside the rows, in the run.log or post.log of each
bench and corner folder under spec/. They are reported, not judged.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 8

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - Full scale on the grid, ``mac.full_scale_mv``
     - 273.6 mV
     - 293.7 mV
     - 239.7 mV
     - C
   * - Lowest voltage on OUTP or OUTN over the grid, ``mac.min_output_v``
     - 0.886 V
     - 0.645 V
     - 1.165 V
     - C
   * - Output common mode at the calibration point, ``trim.common_mode_v``
     - 1.095 V
     - 0.869 V
     - 1.350 V
     - C
   * - Trim code selected in the ``system`` testbench, ``system.trim_code``
     - 15
     - 15
     - 15
     - C
   * - Least ``V_OD`` step of one weight code on one channel, pixel at 0 or 2 uA,
       ``weights.lsb_min_mv``
     - 8.44 mV
     - 9.14 mV
     - 7.33 mV
     - C
   * - Power during calibration, ``power.calibration_uw``
     - 249.7 uW
     -
     -
     - C
   * - Start-up timed from VDD at 90%, ``startup.time_us_vdd``
     - 3.7 us
     - 6.5 us
     - 2.8 us
     - C
   * - Start-up timed from IREF arriving last, ``startup.time_us_iref``
     - 7.9 us
     - 10.0 us
     - 7.6 us
     - C

No noise figure has been simulated. ngspice has no periodic noise analysis, and no ``.noise``
estimate of the output or the comparator has been made.

Curves
------

``make plots`` runs ``doc/plots.py``, which reads the bench folders of the whole sign-off run
in build/signoff/skymargin and writes the PNGs below into doc/plots/. ``--bench
BENCH=FOLDER`` takes one bench from the output folder of another ``signoff sim --out`` run.

.. figure:: plots/mac_transfer.png

   ``V_OD`` over the 81-point grid against the ideal sum of ``x * w``, at tt, ss_cold and
   ff_hot, with each corner's line ``V_FS * sum / 4`` and the error of each point below.
   From run C, ``mac`` testbench (spec/mac/CORNER/mac_points.txt).

.. figure:: plots/settling.png

   Full-scale steps at ss_cold and tt. Every pixel rises from 0 A to 2 uA at 100 ns with
   every weight at -8 (edge 1), every weight steps to +7 at 1600 ns and back at 4600 ns, and
   the pixels fall back at 7600 ns (edge 2). The right panel shows the distance of the two
   pixel edges from their final values in % of the step, with the 2% band and each edge's
   settling time. From run C, ``settling`` testbench
   (spec/settling/CORNER/settling_wave.txt).

.. figure:: plots/trim_codes.png

   ``V_OD`` at every trim code with zero inputs and ``DONE`` high, in % of each corner's full
   scale, and the step between adjacent codes below. From run C, ``trim`` testbench
   (the printed vector ``trim_mv`` in spec/trim/CORNER/run.log).

.. figure:: plots/offset_seeds.png

   Signed offset of each of the 20 seeds at tt before trim (mean of codes 15 and 16) and
   after calibration (at the code that ``sm_cal`` selected), with the seeds that end at a
   range limit marked. From run C, ``offset`` testbench
   (spec/offset/tt_sample_N/run.log).

Layout
------

.. figure:: sm_array_layout.png
   :width: 50%

   ``sm_array``, the 16 S-AC units in common centroid (ABBA in both axes) with a row of
   dummies on every edge, and the two interdigitated loads between dummy strips. The array
   is clean in DRC and LVS in ``signoff run signoff/sm_array.toml`` and covers
   325,590 um\ :sup:`2` (``sm_array.area_um2`` in run C). ``$PYTHON_EXE layout/sm_array_png.py``,
   run from the project's root, renders it from build/layout/sm_array.gds.

Pending
-------

Each of these stands in signoff/pending with its reason, and no release is cut while one
does.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Row or part
     - Reason
   * - ``supply_ripple``
     - The ripple is a gain change at full-scale output. Inside the array the shared unit
       bias line and the input copies each carry four to five times the limit and nearly
       cancel, and at ss_cold the output cascodes of the OUTN units leave saturation. Three
       attempts on the revised design are recorded in the design note "ripple: supply paths
       and their allotments".
   * - ``settling``
     - After a full-scale pixel step the units' currents overshoot, and the wiring of each
       unit's six branch nodes holds that overshoot (158 ns with it removed). Three attempts
       on the revised design are recorded in the design note "sm_array: settling on the
       extracted array".
   * - ``mac_drift``
     - Points still move in the last 300 ns of their 600 ns windows at ss_cold, by up to
       8.86 mV in run C, and the tail is over by about 900 ns. It is held
       by the wiring of the branch nodes in the units whose branches cross between clamped
       and rectifying, the same wiring that holds the settling overshoot. Three attempts
       are recorded in the design note "mac: points still moving at the end of their
       600 ns windows".
   * - ``mac_error_seeds``
     - On mismatch samples the MAC error after calibration fails the 6% of full scale. After
       its own trim search, the worst of 20 seeds at tt reads 8.72% on the 81-point grid in
       run C, and 3 of the 20 are over 6%. The trim is found with every pixel at 0 A and
       every weight at code 0, while the two copies of each input and weight current that
       feed the two sides of a multiplier differ by their mismatch, so the offset moves with
       the pixel current where the trim cannot see it. The nominal figures of the results
       table hold without mismatch. Three attempts are recorded in the design note "MAC
       error on mismatch samples".
