# model: S-AC unit characterised outside the array

The first model bench swept one `sm_sac` alone, with its bias set to 2/16 of the current in a copy of the array's bias diode and every input copy and DAC output held at VDD - 0.75 V. Against the transistor grid of the same run at tt (`signoff sim signoff/skymargin.toml model --corner tt`, no mismatch) the model read 316.6 mV of full scale against 309.0 mV, and `agreement_pct` was 1.50, at the 1.5 limit. Holding the copies at the unit input voltage actually measured (0.62 V at tt) gave 1.38.

The model overstated the middle of the grid most: with every pixel at 0.5 uA and every weight at -4 the macro gave 71.7 mV and the model 80.0 mV. A DC run of one channel on schematic units reproduced the model, and a DC run of the whole macro reproduced the transistor grid with the schematic array as well as with the extraction (310.5 and 71.3 mV both), so extraction was not the cause. The shared unit bias line IBU sits 1.4 mV lower in the array (0.9175 V against 0.9189 V), which is about 3.5% more bias in every unit, and every spline current scales with it.

The bench now sweeps unit 0 inside a copy of the array's schematic, with its own bias chain fed from `sm_bias` and the other fifteen inputs held at 0.5 uA, and takes the unit's output as I(OUTN) less 7/8 of I(OUTP). With this the same tt data gave `agreement_pct` 0.34 and full scale 309.2 mV against 309.0 mV.
