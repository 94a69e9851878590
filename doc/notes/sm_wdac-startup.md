# sm_wdac: no start-up path for the PC line

The `startup` bench ramps VDD from 0 V and reads each bias current as the drain current of the device that carries it. After the ramp the four bias lines IB_DAC0 to IB_DAC3 rise to 1 uA and then fall to 0.27 nA by 20 us, at every corner and in both the VDD-last and IREF-last cases. The PC line biases the cascodes of the reference and the C-reference paths, and the only device that pulls PC down, XPCS, is fed through the PC-gated cascode XCRC, so zero current in every branch is a stable state.

Tying the gate of XCRC to VSS in a scratch copy kept the DACs alive with a level error of 0.369% against 0.342%, but the supply current still ended 12 to 15% away from its operating point at tt, so another block also settles wrongly. The fault is open and the `startup` row stays pending until both are found and fixed.

The start-up path that mends this is described in doc/notes/sm_wdac-startup-path.md.
