# stability: operating points from nodesets

The stability bench breaks each feedback loop of channel 0 with a Tian probe and sweeps it twice (voltage and current injection) from 1 kHz to 10 GHz. The input stage sees the pixel current alone, the weight DAC its code alone and the reference neither. A unit's loop depends on its own input current, and in a full run at tt two units with the same nominal input agreed within 1 degree (the widest spread was near zero input, where the actual current rests on small offsets), so each of the 29 nominal inputs is run once. This leaves 92 AC runs at 13 of the 15 (pixel, code) points.

## Where the time went

ngspice solves the operating point again before every AC analysis. From its junction guesses, plain Newton iteration does not converge on the whole macro, and the solve takes 800 to 1300 iterations (100 of Newton iteration, then dynamic gmin stepping), 2 to 5.5 s on the shared machine. The sweep itself takes about 0.2 s. Before the change, the bench made 92 such solves in one ngspice run and took 280 to 410 s at a corner (table below), nearly all of it in gmin stepping.

`option noopac` does not help, because ngspice honours it only on a linear circuit. Options for the stepping itself gained little at tt (1 uA, code 0). `noopiter` saved the 100 Newton iterations, and `itl2 = 20` with `gminfactor = 3` took 772 iterations against 1323 but about as long. `itl2 = 200`, spice3 gmin stepping and source stepping took as long or longer, and with `itl1 = 1000` Newton iteration still did not converge. An earlier attempt to take the operating point from a short transient had not settled (OUTP at 1.78 V against 1.27 V).

## Nodesets from each point's own solution

The bench now runs ngspice twice:

- `operating_points.sp` solves each of the 13 points once by gmin stepping and writes it with `wrnodev`.
- `stability.sp` holds the chosen nets as `.nodeset` lines whose values are parameters. For each point it sets them with `alterparam`, rebuilds the circuit with `reset`, and makes the AC runs of that point, each of which converges from the nodesets in about 30 iterations.

`reset` drops the solver option and every `alter`, so `option klu` and the bias of the point are set again after it. Without this, the solver silently returns to Sparse 1.3. The 0 V probe sources do not move the operating point, so the broken node and its `_TIAN` copy get the same nodeset.

A nodeset moves the start of Newton iteration and not its solution, but each nodeset slows every early iteration, so the set of held nets was chosen by trial. Each trial ran `ngspice -b` on a copy of the bench's deck from 84b409b, at 1 uA and code 7, with that point's own operating point as nodesets. The times were taken with other simulations on the machine:

| Held nets | Count | tt | ss_cold |
|---|---|---|---|
| none, gmin stepping | 0 | 825 iterations, 2.1 s | 1272 iterations, 3.1 s |
| top-level nets, input stages, DAC branch nodes NP and NN | 142 | 29 iterations, 1.1 s | not converged, gmin stepping, 7.7 s |
| the above, reference, trim DAC and comparator | 220 | 29 iterations, 1.8 s | 27 iterations, 1.3 s |
| every net that `wrnodev` writes | 656 | 24 iterations, 3.6 s | 9 iterations, 1.2 s |

The bench holds the 220 nets of the third row. It prints how many of its 92 AC runs fell back to gmin stepping, which should stay 0.

## Failures on the way

- Nodesets from one point (1 uA, code 0) for every point held the outputs at the wrong level wherever the code was not 0. At tt, 58 of the 92 AC runs fell back to gmin stepping and the bench took 312 s (`signoff sim ... --corner tt -j 1` on an uncommitted tree). Each point now gets its own nodesets.
- The 142 nets of the second row (34a20b4) converged at every point at tt, where the bench took 180 s against 390 s. At ss_cold all 92 AC runs fell back to gmin stepping, and with the cost of the nodesets on top, the bench took 645 s against 407 s, with the same figures. The reference, trim DAC and comparator nets were then added (aa3cc3d).

## Results

The bench was run with `signoff sim signoff/skymargin.toml stability --corner C -j 1` at each corner, the old one from a worktree of 84b409b and the new one at aa3cc3d. Each run had another of these runs beside it and other simulations on the machine, so the loads were similar but not equal. Every printed line, the per-loop comments and all ten figures, is the same before and after at each corner, and no AC run fell back to gmin stepping:

| Corner | `phase_margin_deg` | Wall before (s) | CPU before (s) | Wall after (s) | CPU after (s) |
|---|---|---|---|---|---|
| tt | 55.02 | 389.7 | 390.5 | 187.4 | 188.0 |
| ss_cold | 54.09 | 407.3 | 407.9 | 178.5 | 179.1 |
| ff_hot | 56.62 | 280.5 | 281.1 | 195.4 | 195.8 |

At full precision, recomputed from the written sweeps, the largest change of a phase margin over the 46 loop runs of a corner was 1.3e-6 degree and the largest relative change of the loop gain at any frequency 1.5e-7, so the nodesets add only solver noise, far below the printed digits and the 9 degrees between the least margin and its 45-degree bound.

With `--schematic` at tt (the drawn array replaced by its schematic), the bench at 995e8b8 took 180.8 s against 255.9 s at 84b409b, printed the same lines and had no AC run fall back to gmin stepping.
