Input selector nearly off in mid-range at ss_cold
=================================================

The selector that passes vin to the pairs was a standard-Vt transmission gate of 1/0.15 and 2/0.15 um. At ss, -40 C and 1.62 V, with 0.8 to 0.9 V at its input, the NMOS device has under 0.1 V of overdrive once body effect is counted and the PMOS device is below its threshold. vsel then hangs from a resistance of hundreds of kilohms into the pairs' gate capacitance, and vfb couples into it through the pairs. The gate's transconductance showed a pole near 2 MHz at those levels (-11 degrees at the loop's unity gain), the loop margin fell to 44 to 46 degrees at 0.8 V at ss_cold with low passives, and a 400 mV pulse, which peaks at 0.9 V, was held 4.5 mV low while its neighbours at 300 and 500 mV were within 1 mV (sweep, schematic).

The selector is now LVT, an nfet_01v8_lvt of 2/0.15 and a pfet_01v8_lvt of 4/0.35. At ss_cold the gate's phase at 1.3 MHz now lies between -1.4 and -2.1 degrees over 0.5 to 1.2 V, and the 400 mV pedestal is -0.45 mV. With low passives the loop margin's worst rose from 45.9 to 51.4 degrees (loop and sweep benches and a transconductance deck on the gate alone, schematic, with the 24 uA tail of that attempt).
