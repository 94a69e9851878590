# over_range record: the last window was too short for the recovery

`signoff sim benches/records/records.toml iref_tolerance iref_absent over_range --corner tt -j 3 --out build/records` on 9b88a7a stopped in the post command of `over_range`. The return of pixel 0 from 3 uA to 1 uA at 9 us entered its 2% band 787 ns after the edge, and the deck ended at 10.5 us, so the band was held for only 713 ns. The measurement accepts an edge only when the output then holds its band for as long as it took to enter it.

## Cause

The last window was 1.5 us long like the others. On the design of the first record run the return took 742 ns, which left 16 ns to spare, and the shared-C-line array's lower currents made it slower.

## Fix

The deck now runs to 12 us, so the last window is 3 us. The same command for `over_range` alone (`--out build/records_over`) then read a return of 787.4 ns against 355.2 ns from 2 uA, an over-range gain of 1.75 and a cross-talk of 0.002% of full scale. The other six windows and their samples are unchanged.
