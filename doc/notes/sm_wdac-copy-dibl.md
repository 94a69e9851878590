# sm_wdac: offset at the starved output

With the branch sinks and output copies at L=4, W+ read about 2.7 nA at code -8 where it should be zero. At the low codes the output cascode carries only 3(h - h0), so its source rises above the branch cascode's and the copy gains drain voltage and current. Lengthening the sinks and copies to L=8 cut the offset to 1.6 nA and took the worst level error under 0.5%.
