# model and stability: plain decks instead of decks built in Python

The model bench's unit, block and comparator decks are now plain files (benches/model_unit.sp, model_blocks.sp, model_comparator.sp). The script copies each into the run folder beside a model_setup.spi that it writes, with the kit header and netlist includes, the held voltages as `.param` and the sweep limits as `.csparam`. The stability bench fills benches/stability_tian.sp by substitution, because the points that each loop is run at are chosen in Python and `.param` cannot carry them. Its generated deck equals the old one line for line, apart from one comment. The fits use numpy's `polyfit` and `interp`. The simplex fit of the S-AC unit stays hand-written, since numpy has none.

| Figure at tt | Run R (before) | After |
|---|---|---|
| `stability.phase_margin_deg` | 55.0 | 55.02 |
| `model.agreement_pct` | 0.34 | 0.3352 |
| `model.error_pct` | 1.03 | 1.0258 |

The after figures come from `signoff sim signoff/skymargin.toml stability --corner tt` (at 7b284dc) and `... model --corner tt` (at 8bb5ab0, whose model files 1abe3a7 leaves unchanged). No separate before run was made, because the design is that of run R.

The parameter file that the model run wrote matches the committed model/sm_model_tt.txt in every line except the three S-AC offsets and the removal current. The offsets all moved by -7.4 nA and the removal by -55 nA, which is the sac gain (7.446) times 7.4 nA. Moving every offset by the same amount moves `h` by that amount, and the removal current takes the gain times it back, so the unit's output is unchanged. The simplex, which runs a fixed count, ended at another point of that flat valley because the load resistance from `polyfit` differs from the old sums in its last digits.
