Real-number model and its records
=================================

``model/sm_model.sv`` computes the macro's differential output from the block equations of
the architecture, with every number taken from a parameter file that the ``model`` bench
writes from block simulations at one corner. The model is what the controller's testbench
calibrates, and it carries the records that are too long for CI.

Equations
---------

Each channel splits its pixel current into ``X+ = k*I_pix + offset`` and
``X- = k*(2 uA - I_pix) + offset``, one gain and offset for each of its two copies, and its
weight DAC gives ``W+`` and ``W-`` from a table of 16 levels for each copy. Every unit input
is one X copy plus one W copy, wired as in ``skymargin``. A unit's ``h(a)`` solves
``sum_j ([a + O_j - h]+ + [r + O_j - h]+) = C`` exactly (the six branches are sorted and the
active ones found), and the unit delivers ``max(0, G*h - R)``, where ``G`` is the gain-8 copy
and ``R`` the removed affine part. ``h(W+ + X+) + h(W- + X-)`` of each channel sinks from OUTN
and ``h(W+ + X-) + h(W- + X+)`` from OUTP, together with the trim current of the code on
each side and, while DONE is low, the half-step unit on OUTN. ``V_OD = R_L*I(OUTN) -
R_L*I(OUTP)`` settles through a single pole of ``R_L`` times the output capacitance, and the
comparator compares ``V_OD`` with its trip point on each rising edge of its clock and holds
the result in its latch.

The model reads ``PARAMS`` at time zero. Icarus passes a string parameter to an instance only
as a literal, so a testbench can also name the file with ``+sm_model_params=FILE``. A
missing, repeated, unknown or garbled line stops the run with ``$fatal``. The model schedules
nothing once its output has settled.

Model bench
-----------

``benches/model.py`` runs once at each corner (``signoff sim signoff/skymargin.toml model
--corner CORNER``). At that corner it simulates:

- ``sm_bias`` feeding all four ``sm_input`` and ``sm_wdac`` cells and ``sm_trim``, over a
  32-point sweep that visits every trim code, every weight code twice and pixel currents from
  0 to 2 uA, with DONE high and then low. The input and DAC outputs are held at the unit
  input voltage and the trim outputs at the calibration common mode, both found from the
  unit sweep;
- unit 0 of a copy of the array's schematic, swept from 0 to 1.1 uA while the other fifteen
  units hold 0.5 uA, with the array's own bias chain. The extracted array is one flat cell,
  and its DC equals the schematic's (doc/notes/model-unit-bias.md);
- the load string, with a swept current, and the output node's capacitance at 1 MHz (ADC
  capacitor, a second load string and the comparator input in reset);
- ``sm_comp`` alone, for its trip point.

The unit's output over 0 to 1.05 uA is fitted by least squares to ``G*h(a) - R``. ``G``
and ``R`` follow linearly from each trial ``h``, and a simplex search of fixed length finds
the three offsets, ``r`` and ``C``. The transistor grid of ``benches/mac.sp`` runs
alongside, unchanged apart from its header and netlist lines. ``agreement_pct`` is the mean
over the 81 grid points of ``|V_OD(model) - V_OD(transistors)|`` in % of the transistor full
scale, which bounds the difference of the two MAC errors, and ``error_pct`` is the model's
MAC error by ``meas.mac_error``.

At the nominal corners the trim search decides at code 16 on a ``V_OD`` within microvolts of
zero (2.2 uV at tt in the transistor grid), because without mismatch the half-step unit
cancels the trim current exactly there. A model cannot be expected to fall on the same side
of such a tie, and one step is 1.4% of full scale. The model grid is therefore taken at the
code that the transistor search selected, and the model's own search is printed beside it
(``model_trim_code`` and ``own_search_error_pct``).

.. list-table:: Model bench, one run at each corner
   :header-rows: 1
   :widths: 34 11 11 11

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``agreement_pct`` (limit 1.5)
     - 0.337
     - 0.740
     - 0.381
   * - ``error_pct``, model (limit 6)
     - 1.026
     - 1.263
     - 1.211
   * - ``transistor_error_pct``
     - 0.913
     - 1.318
     - 1.098
   * - ``worst_agreement_pct``
     - 1.229
     - 2.011
     - 1.280
   * - Full scale, model and transistors (mV)
     - 309.2, 309.0
     - 330.2, 324.8
     - 272.7, 271.8
   * - Trim code, model search and transistor search
     - 16, 16
     - 16, 16
     - 16, 16
   * - Unit copy gain ``G``
     - 7.446
     - 7.409
     - 7.386
   * - ``R_L`` (kOhm), output capacitance (pF)
     - 39.98, 1.002
     - 44.08, 1.126
     - 35.60, 0.885
   * - Comparator trip point (mV)
     - -0.143
     - -0.177
     - 0.290
   * - Unit fit, rms and worst (nA)
     - 3.6, 8.5
     - 5.6, 14.0
     - 3.5, 11.5

At ss_cold the model's full scale is 1.7% above the transistors'. The model holds every unit
output at the calibration common mode, while at full scale OUTN falls well below it and the
output cascodes lose some current.

Note that the ADC capacitor of the macro benches (cap_mim_m3_1, 22 by 22 um) reads 0.98 pF
at tt, about twice the 0.5 pF of the specification, and the model's output pole follows the
benches.

Planted fault
-------------

``tests/faults/sac_offset_sized_wrong.patch`` gives the spline 3 reference source of
``sm_sac`` 7 fingers instead of 27. Its ``[[fault]]`` entry rebuilds the layout
(``make layout``), since the array is drawn from the unit's netlist and a stale extraction
would stop the bench, and it must fail ``model_agreement``. We applied it to a clone of the
project, ran ``make layout`` there and then the model bench (``signoff sim
signoff/skymargin.toml model --corner CORNER``).

.. list-table:: Model bench with the planted fault
   :header-rows: 1
   :widths: 34 11 11 11

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``agreement_pct`` (limit 1.5)
     - 4.02
     - 4.59
     - 4.29
   * - ``error_pct``, model
     - 1.29
     - 1.85
     - 1.43
   * - ``transistor_error_pct``
     - 4.83
     - 5.28
     - 5.08

The unit's sweep is still fitted closely enough by three splines that the model's own grid
error stays small, but the array's grid moves by about 4% of full scale, which the agreement
row catches at every corner. A first version of the fault gave the source 72 fingers. It
moved ``model.error_pct`` past 6% at tt and ff_hot, but at ss_cold it dropped the calibration
common mode to about 0.47 V, the comparator did not trip and the bench stopped without a
figure, which sign-off does not count as a catch.


Records
-------

Both records run on ``model/sm_model_tt.txt``, the parameter file that the bench wrote at tt
(its first line names the command), and neither runs in CI. The figures below were made on
the parameter file of the design before the input stage's mirror was enlarged, and have not
been run again on the present file, which the ``model`` bench wrote in the CI run at 8d6fa50.

``make model-linearity`` (``python3 model/records.py linearity model/sm_model_tt.txt``)
drives every weight code on each channel at 33 pixel levels from 0 to 2 uA, with the other
channels at 1 uA and code 0, after the trim search, and takes each error against the
full scale of the same run.

.. list-table:: Linearity at tt, 2112 points
   :header-rows: 1

   * - Figure
     - Value
   * - Full scale
     - 309.18 mV
   * - Mean error
     - 0.67%
   * - Worst error
     - 1.44% (channel 0 at 1.1875 uA and code 5)

The worst points include the residual offset of the search, about -2.5 mV (0.8%) at code 16.

``make model-yield`` (``python3 model/records.py yield model/sm_model_tt.txt``) runs
``rtl/sm_cal.sv`` against the model at 10 MHz for 200 fixed seeds (1 to 200, one Python
generator a seed). Each seed draws an offset before trim with a sigma of 8.4% of full scale,
from the offset bench's 20-seed run at tt (``signoff sim signoff/skymargin.toml offset
--corner tt --samples 20``), and a comparator offset with a sigma of 2.37 mV, from the
comparator bench's 20-seed run at tt (``signoff sim signoff/skymargin.toml comparator
--corner tt --samples 20``). The residual is ``V_OD`` after DONE with zero inputs.

.. list-table:: Residual offset at tt, 200 seeds
   :header-rows: 1

   * - Figure
     - Value
   * - Seeds within 3% of full scale
     - 200 (100%)
   * - Worst residual
     - 2.45% (seed 8: 9.70 mV before trim, comparator 6.00 mV, code 16)
   * - Residual sigma
     - 0.86%
   * - Rising clock edges from reset release to DONE
     - 15 at most
