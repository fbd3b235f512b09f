Comparator input pair in triode at high x
=========================================

The comparator's first stage had standard-Vt PMOS loads. x and its replica rest high (1.31 V at tt, 1.68 V at ff_hot), and the loads' gate-source drop pulled the NMOS input pair's drains low enough to put the pair in the triode region, where the stage had too little gain to resolve the thresholds (cmp bench, schematic). The loads are now LVT PMOS 2/1 devices, whose lower gate-source voltage keeps the pair saturated at every corner.
