# mac: no DC sweep on the whole macro

The first `mac` deck stepped the grid with `op` and then with a DC sweep of one index source. An operating point of the whole macro needs gmin stepping and takes 10 to 15 s at tt, and a DC sweep lost Newton convergence at every step, even for 10 nA steps of one pixel current or 5 mV of VDD, so every point fell back to gmin stepping. The runs use ngspice with `ngbehavior=hsa`, which signoff sets, and in that mode every DC sweep point starts from a cold operating point; a standalone `sm_input` sweep without it fell back to gmin stepping only at its first point. Under signoff the blocks alone fall back on most points too (`blk_input` on 27 of its 41), but they are small enough for it not to matter.

The deck now holds each point in one transient and samples V_OD 2 ns before the window ends. The trim search stops the transient at each decision and sets the next trial code with `alter`. The grid is walked in a serpentine so that consecutive points differ by one step, and each full-scale point gets three windows. The deck prints the largest change of V_OD over the last 100 ns of any window (`drift_mv`) so that an unsettled point shows.

The drift check later moved to a sample 300 ns before the end of each window, because a check over the last 100 ns missed points whose tail runs for several hundred nanoseconds. Each point's change between its two samples goes into the `drift` column of mac_points.txt, and `meas.mac_error --drift` prints the largest as `drift_mv` and as `drift_pct` of full scale, beside the worst point's error `worst_pct`. Every sample starts from a 1 kV mark, so a `meas` that fails (and keeps its old value in ngspice) stops the measurement instead of passing as a small drift. The results are in the note on MAC drift.
