# mac: the grid from one definition

The 81-point grid is defined once, in meas/grid.py. The model bench, the measurement tests and their case generators import it, and `python3 -m meas.grid` writes benches/mac_grid.inc, which the `mac` deck includes. The include gives the pixel current and weight code of each grid level as `.func grid_pixel(g)` and `.func grid_code(g)` for the sources, and as `.csparam` vectors `grid_pixel_K` and `grid_code_K` for the points file written in `.control`. A test checks that the committed include matches the generator.

Two bench faults stopped the first runs with the include, and each cost one run at ss_cold or ff_hot:

- ngspice-45 does not expand a `.func` call placed right after the `?` of a ternary (`n > 2.5 ? grid_pixel(g) : ...` gives "no such function"). The call is now in brackets.
- In `.control`, `(n gt 2.5)*floor((n - 2.5)/9)` is -0 for the full-scale points, and `grid_pixel_$&a` then names `grid_pixel_-0`, which does not exist. The deck takes the absolute value of both indices. The measurement found the broken rows and printed no figure.

With both mended, `mac` gives the same mean error, full scale and worst point as run R at ss_cold and ff_hot (note on MAC drift).
