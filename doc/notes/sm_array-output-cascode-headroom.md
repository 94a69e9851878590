# sm_array: output cascode headroom at ss_cold

Each unit drives its load through the cascode XNK (W=4 L=0.5), whose gate VC is set by XPK's 62 nA in a stack of two W=0.42 L=2 diodes. The cascode must stay saturated at the low output of full scale, so that the load voltage does not reach OC.

At ss_cold it does not. At point A (every pixel at 0 A, every weight at -8) the operating point of the macro with the extracted array reads:

| Node | tt (V) | ss_cold (V) | ff_hot (V) |
|---|---|---|---|
| VC | 1.255 | 1.377 | 1.113 |
| OC, OUTN unit | 0.599 | 0.628 | 0.538 |
| OUTN | 0.886 | 0.646 | 1.166 |
| OUTP | 1.162 | 0.938 | 1.410 |

The diodes run in weak inversion with a small W/L, and at -20 C each needs about 0.69 V, so OC of the eight OUTN units rises to within 18 mV of OUTN. Their cascodes work in triode with 13 uS of output conductance, against 0.44 uS on the OUTP side. The DC figures are not affected much, since XMH stays saturated and the current still passes, but any disturbance on OUTN reaches OC unattenuated. Supply ripple does so through the loads, and this is one of the two parts of the `ripple` row that appear at ss_cold only (the note "ripple: supply paths and their allotments", section "The term left at ss_cold").

## Trial fix

A wider lower diode lowers VC. With XNK2 at W=4 L=0.5 in every unit, VC falls by 108 mV at ss_cold, 121 mV at tt and 137 mV at ff_hot, and 0.10 V is left across the OUTN cascodes at ss_cold. The `ripple` row at ss_cold falls from 1.92 to 0.82%. OC falls by 100 mV at tt as well, and the full scale at tt drops from 273.5 to 271.8 mV, against a lower limit of 270 mV. The change was tried on a scratch copy of the extraction only and was not kept (attempt 3 in the ripple note).

A fix that holds must lower VC at ss_cold without lowering it at tt, for example a VC stack whose temperature and process drift follow those of XNK and XMH rather than those of minimum-width L=2 diodes.
