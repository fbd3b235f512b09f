Buffer supply current high from mirror drain voltage
====================================================

A second version drew 20.2 uA at tt and 21.6 uA at ff_hot where 18.5 uA was planned (buf bench operating point, schematic). The LVT PMOS mirrors were short (L=0.5 um for the fold of the NMOS pair, L=1 um for the bias) and their outputs sat 0.6 to 0.8 V further from vdd than their diodes, so the fold outputs carried 1.6 uA for 1.1 uA in the diodes. A single-finger device also carries about a third more per micron than a multi-finger one of the same finger width, and with both effects the reference branch took 0.7 uA for 0.5 uA. The bias mirror now uses L=2 um, the fold mirror L=1 um and the reference branch a single W=2 um finger (0.41 uA), for 18.0 uA at tt.
