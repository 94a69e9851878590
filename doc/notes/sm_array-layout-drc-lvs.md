# sm_array: DRC and LVS failures while drawing

Each failure below came from `signoff run signoff/sm_array.toml` on the layout that `make layout` had just drawn, and each was fixed in `layout/sm_array.tcl` before the next run. The final run is clean in both DRC decks and matches in LVS.

- **nwell.2a, 61 errors in KLayout and 61 in Magic.** The pMOS generator draws its own n-well around every device. Over the W=2 single-finger input copies, these wells rose above the row's well, and the notches between neighbours were under the 1.27 um spacing. The row's well now reaches the top of every device's bounding box.
- **met3.6, 30 errors in Magic and 10 in KLayout.** The first metal4 output trunks met the metal2 tracks through a via stack whose metal3 landing was 0.44 x 0.44 um, under the 0.24 um2 minimum area. The landing grew to 0.5 x 0.5 um, and it went away later when the output tracks moved to metal4.
- **LVS, OUTP shorted to OUTN.** Once the output tracks ran on metal4, the OUTP track of each channel crossed the OUTN trunk on the same layer. An output track now dips to metal3 for 2 um under the other output's trunk.
- **LVS, load strings open (full scale 2.08 mV at ff_hot).** When the load bank moved below the array, a loop variable in the load procedure took the name of the side parameter, so the port spines stopped at the far edge and both strings floated. The loop variable was renamed, and the full scale returned to 261 to 305 mV.
