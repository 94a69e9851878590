# sm_wdac: slow fall after upsizing for mismatch

Sizing the branch sinks and output copies at W=1 L=16 for matching pushed the MP loop's crossover down to 300 kHz at the lowest h, and W+ then took 1.1 us to fall within 0.5% of its final value after a code change from 7 to -8. The gate capacitance on S grew four times while the loop's transconductance at h = 2 u0 stayed the same. We settled on W=1 L=8, which gives 0.6 MHz of crossover, 0.5 us of settling and about 1.4 times the mismatch of the larger size.
