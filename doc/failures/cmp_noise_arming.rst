Latch armed by the channel's own noise
======================================

The noise bench's second half adds white noise at the channel's own input-referred density (48 nV/sqrt(Hz), from the noise_ac bench) to the shaper noise. Inside the loop this noise sits between vin and vfb, and above the loop's unity gain the gate turns it into mirror current at 200 uS, which drove x past the rise threshold. With the 30 uA gate, that run gave 7 rise edges and 4 false holds in 200 us (make noise, tt, schematic). The excursions last a few hundred nanoseconds, while a 10 mV pulse keeps rise high for about 0.8 us at the corner with the least margin (ff_hot). A first filter of 250 ns left 2 rise edges and 1 hold in the same run. The comparator now passes rise on only after it has lasted about 400 ns, set by one 0.2 uA bias unit into an 80 fF MIM capacitor, and the I0 reference in the gate uses three units instead of one, which cuts its noise in I0. The same run then gave no rise edge and no hold at tt. The figure is an estimate, because the injected noise stands for the devices' noise, which ngspice leaves out of a transient.
