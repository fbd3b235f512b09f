Gate transconductance falls above 0.9 V at ss_cold
==================================================

The steering reference was first a long NMOS diode, about 0.95 V at tt and higher at ss_cold. At 1.62 V, slow and cold, the PMOS pair's tail ran out of headroom near 0.9 V in, before the tail moved to the NMOS pair, and Gm fell to 129 uS at 1.2 V (gate bench, ss_cold, schematic). The sweep then missed the tops of 400 to 700 mV pulses by 13 to 22 mV. The steering device's gate now sits one standard-Vt PMOS drop below vdd, which follows the PMOS pair's own headroom. With the 26 uA tail of that time, Gm was 198 to 207 uS at ss_cold, and its ratio over 0.5 to 1.2 V was 1.12, 1.05 and 1.08 at tt, ss_cold and ff_hot.
