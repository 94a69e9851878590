# sm_wdac: unit sources off the reference's drain voltage

The first cut steered plain pMOS unit sources through switches fully on to VSS, and its levels were 0.95% of full range off at tt and 2% off at ss_cold. The sources' drains followed the MP branch nodes, 0.2 V to 0.6 V away from the reference diode's own drain voltage, which showed as a gain error that moved with the supply. We now drive the switches low to a cascode bias PC, so each switch is the cascode of its source, and the reference and every fixed source carry a matching cascode, which brought the error to 0.3% to 0.4% at every corner.
