Crossings
=========

The locked corners pair slow transistors with high resistors and capacitors at low supply and
cold, and fast transistors with low passives at high supply and hot. The specification's
ranges also allow the crossings between them, so we run each block's shortest bench once at
four more corners. The configuration is ``benches/crossings/crossings.toml`` and the run is
``make crossings`` (``signoff run benches/crossings/crossings.toml``), outside CI because the
run takes about eleven minutes of wall time on two or three cores, most of it in the trim
bench on the whole macro.

.. list-table::
   :header-rows: 1
   :widths: 24 12 8 8 8 12

   * - Corner
     - Process
     - VDD (V)
     - Temp (C)
     - res, cap
     - Crosses
   * - slow_cold
     - ss
     - 1.62
     - -20
     - high
     - slow and cold
   * - fast_hot_low
     - ff
     - 1.62
     - 85
     - low
     - fast and hot at low supply
   * - slow_passive_low
     - ss
     - 1.62
     - -20
     - low
     - passives against transistors
   * - fast_passive_high
     - ff
     - 1.98
     - 85
     - high
     - passives against transistors

The block benches run the blocks' own schematics with ideal bias sources, so the passive
corners reach them only through their MIM capacitors and the comparator bench's source
resistors.
The trim bench runs the whole macro and so stands for sm_array and sm_trim, where the loads
set both the full scale and the trim step.

Results
-------

Run ``signoff run -j 3 benches/crossings/crossings.toml`` on the schematics of commit d596011
(the shared-C-line array, the 48 nA trim unit and the weight DAC's branch clamps) took 668 s
for its spec stage and ended in SIGNOFF PASS, with every row met at every crossing. The
comparator row is the sigma of 20 fixed mismatch seeds at each corner, and every other figure
is nominal.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12

   * - Row (limit)
     - slow_cold
     - fast_hot_low
     - slow_passive_low
     - fast_passive_high
     - Bench
   * - sm_bias start-up, us (at most 10)
     - 1.00
     - 0.99
     - 1.00
     - 1.00
     - ``blk_bias``
   * - sm_bias output error, % (at most 2)
     - 1.62
     - 0.31
     - 1.62
     - 0.51
     - ``blk_bias``
   * - sm_input highest IN, V (at most 0.6)
     - 0.28
     - 0.31
     - 0.28
     - 0.31
     - ``blk_input``
   * - sm_wdac level error, % of range (at most 0.5)
     - 0.42
     - 0.35
     - 0.42
     - 0.30
     - ``wdac``
   * - sm_sac output at a = 0, nA (at least 0)
     - 309
     - 307
     - 309
     - 312
     - ``sac``
   * - sm_sac least rise between points, nA (at least 0)
     - 151
     - 145
     - 151
     - 150
     - ``sac``
   * - sm_trim unit, nA (39 to 52)
     - 43.52
     - 48.43
     - 43.52
     - 48.66
     - ``trim_unit``
   * - sm_comp offset sigma, mV (at most 3)
     - 1.96
     - 2.15
     - 1.95
     - 2.83
     - ``comparator``
   * - Trim range, % of full scale (at least 15)
     - 20.0
     - 22.2
     - 19.9
     - 22.4
     - ``trim``
   * - Trim step, % of full scale (at most 1.5)
     - 1.29
     - 1.43
     - 1.29
     - 1.45
     - ``trim``
   * - Full scale, mV (reported)
     - 292
     - 241
     - 220
     - 320
     - ``trim``

No block stopped working at a crossing. The comparator at fast_passive_high has the least
margin (2.83 mV against 3 mV), close to its figure at ff_hot, which shares its supply and
temperature. The trim step comes next, 1.45% against 1.5% at fast_passive_high, where the
high load resistors raise the step with the full scale. The full scale moves with the load
resistors, from 220 mV to 320 mV, and the trim range and step, taken against each corner's
own full scale, stay inside their rows. The trim unit's upper bound was
tightened from 60 to 52 nA for the lower full scale of the shared-C-line array after this
run, and its figures lie under both.
