Baseline noise
==============

The channel sees the shaper's noise on its 0.5 V baseline for as long as it tracks. A falling slope of 0.75 Ik/Ch is enough to raise stop, and shaper noise reaches it often. For that reason the latch is armed only by rise, which needs the mirror current to exceed about five times its resting value (the hold node rising at about 4 Ik/Ch) for about 400 ns. A hold therefore needs noise that first rises fast enough to arm the latch and then falls fast enough to raise stop. Two testbenches cover this. The noise bench runs the whole channel on a noisy baseline and counts holds, and the noise_ac bench gives the channel's own noise from .noise.

The figures on this page were made on the design before the keep-alive and comparator change (keep-alive of one unit on a ten-unit reference, rise reference five units on two copies, rise pair 1/0.5 um), and the two benches were not run again on the present cells except the transient bench at ff_hot (no hold, pk or rise edge; 2 stop edges, 34 with the channel's own noise; convergence.rst); the false-hold estimate of the present design is in the datasheet (Noise and false holds).

Both are run at tt, on the extracted core with the other blocks as schematics, by::

   make noise

which builds ``build/noise/noise.pwl`` and then runs::

   signoff sim signoff/medhold.toml noise --corner tt
   signoff sim signoff/medhold.toml noise_ac --corner tt

The runs are kept in ``build/signoff/medhold.sim.noise/spec/noise/tt`` and ``build/signoff/medhold.sim.noise_ac/spec/noise_ac/tt`` (run.sp and run.log). Neither bench has a row in signoff/medhold.toml, so ``signoff run`` does not run them and their figures are recorded here.

Shaper noise
------------

``bench/noise_pwl.py`` makes the noise waveform. It filters white Gaussian noise from a fixed seed with the impulse response of a CR-RC^4 network whose time constant is tp/4 (0.5 us for tp = 2 us), the network whose pulse is the stimulus pulse ``crrc4``. The result is scaled to exactly 0.3 mV rms over the record and written as time and value pairs every 20 ns from 0 to 260 us. The filter starts before time zero, so the record has no start-up transient. The power spectrum peaks at 1/(pi tp), 159 kHz. The make rule uses seed 1.

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``--seed``
     - 1
     - seed of the white noise
   * - ``--rms-mv``
     - 0.3
     - rms of the record, in mV
   * - ``--peaking-us``
     - 2
     - peaking time tp of the shaper, in us
   * - ``--step-ns``
     - 20
     - time between points, in ns
   * - ``--length-us``
     - 260
     - length of the record, in us
   * - ``--white-nv``
     - 0
     - density of white noise added to the record, in nV/sqrt(Hz), one-sided
   * - ``--white-from-us``
     - 0
     - time from which the white noise is added, in us

The white part is made of independent samples one step apart, joined by straight lines, so its one-sided density is flat up to a few MHz and its rms is the density over the square root of twice the step. The make rule writes 430 us with 31 nV/sqrt(Hz) from 215 us, the largest of the channel's own input-referred densities at 159 kHz at tt, ss_cold and ff_hot (noise_ac on the settled core, below). The first cut's runs used 48 nV/sqrt(Hz), the density of an earlier noise_ac run at tt.

The script exits non-zero on any argument that it cannot use. ``tests/test_noise_pwl.py`` checks the rms, the position of the spectral peak (a factor of 2 in tp fails), the density, start and flatness of the white part, that one seed always gives the same file, and that garbled arguments fail.

Transient testbench
-------------------

``bench/noise.sp`` starts the channel and its sequencer (normal mode, 10 MHz clock) from the supply ramp and rst_n, as the function bench does. The shaper is a behavioural source at 0.5 V plus the noise file, read by an XSPICE filesource from ``$ROOT/build/noise/noise.pwl``, behind 1 kohm. vout carries 1 pF. TRACK starts when reset first falls, near 7 us, and rising edges are counted over the 200 us that follow. They are counted again from 215 to 415 us, where the file also carries the white noise. Inside the loop the channel's own noise sits between vin and vfb, exactly where noise at vin sits, so the second count stands for the devices' noise, which ngspice leaves out of a transient.

ngspice stops when the noise file is missing, but reads an empty or truncated file as a flat line. The deck therefore measures the applied noise (the shaper source less 0.5 V) in four 50 us windows and prints an error, and no count, when any window is outside 0.15 to 0.45 mV rms. It also fails when TRACK does not start between 5 and 10 us, and when pk rises more often than the peak latch's set input (pkset) after TRACK starts, because a pk without its set input can only be a numerical fault (doc/failures/noise_bench_latch_step.rst). The time step is held to 4 ns for the same reason.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - noise_rms_mv
     - rms of the applied noise over the 200 us
   * - holds
     - rising edges of the sequencer's hold
   * - pk_edges
     - rising edges of pk, including any that the sequencer discards in the first 20 clocks of TRACK
   * - resets
     - rising edges of reset (a hold, a discarded pk or a stop time-out)
   * - stop_edges
     - rising edges of the comparator's stop
   * - rise_edges
     - rising edges of the comparator's rise
   * - device_rms_mv, holds_device, pk_edges_device, resets_device, stop_edges_device, rise_edges_device
     - the same, from 215 to 415 us with the white noise added

Small-signal testbench
----------------------

``bench/noise_ac.sp`` holds gate and reset high from sources through 1 kohm, as in SETTLE. The analog path is then exactly as in TRACK, while the peak latch is held clear, so the operating point cannot leave it set. vin is 0.5 V through 1 kohm, and that resistor is made noiseless so that every figure is the channel's own noise. The deck checks that vout is within 20 mV of vin, pk is low and ka is high, and then runs ``noise v(vout) vsh dec 20 1k 100meg`` with ``.options sparse``, because KLU breaks .noise. No clock runs in this bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - vout_offset_mv
     - vout less vin at the operating point
   * - in_noise_uv
     - input-referred noise weighted by the shaper's noise shape x^2/(1+x^2)^5, x = 2 pi f tp/4, normalised to 1 at its peak (a noise bandwidth of 239 kHz), integrated from 1 kHz to 100 MHz
   * - in_band_uv
     - input-referred noise, plain integral from 10 kHz to 10 MHz
   * - in_density_nv
     - input-referred density at 159.2 kHz, in nV/sqrt(Hz)
   * - out_noise_uv, out_noise_1m_uv
     - noise at vout from 10 kHz to 10 MHz, and from 10 kHz to 1 MHz
   * - out_total_uv
     - noise at vout from 1 kHz to 100 MHz
   * - x_noise_mv, x_noise_1m_mv
     - noise at the mirror gate x, the comparator's input, from 10 kHz to 10 MHz and from 10 kHz to 1 MHz

Results
-------

The figures are from the settled core, extracted, with the other blocks as schematics. The white part of the noise file is 31 nV/sqrt(Hz), and the step is held to 4 ns, at the default reltol of 1e-3. The bench now runs at reltol 1e-4 (convergence.rst), and at ff_hot it then counts the same 19 stop edges in the shaper's noise, 103 against the 102 below with the channel's own noise added, and no rise, pk or hold (make convergence). The three corners were run by ``signoff sim signoff/medhold.toml noise --corner tt,ss_cold,ff_hot --samples 0`` and the crossings by ``signoff sim bench/crossings.toml noise --corner tt_cold,ff_cold_hv,tt_hot --samples 0``, each corner as one ngspice run of about 29 minutes with six running at once.

.. list-table::
   :header-rows: 1

   * - Corner
     - holds, pk_edges, rise_edges
     - stop_edges
     - holds_device, pk_edges_device, rise_edges_device
     - stop_edges_device
   * - tt
     - 0, 0, 0
     - 24
     - 0, 0, 0
     - 107
   * - ss_cold
     - 0, 0, 0
     - 31
     - 0, 0, 0
     - 97
   * - ff_hot
     - 0, 0, 0
     - 19
     - 0, 0, 0
     - 102
   * - tt_cold
     - 0, 0, 0
     - 24
     - 0, 0, 0
     - 120
   * - ff_cold_hv
     - 0, 0, 0
     - 20
     - 0, 0, 0
     - 149
   * - tt_hot
     - 0, 0, 0
     - 21
     - 0, 0, 0
     - 88

noise_rms_mv was 0.285 and device_rms_mv 0.337 in every run. A copy of the deck that read a noise file with 48 nV/sqrt(Hz) of white noise and held the step to 2 ns, run at tt and at tt_cold, also gave no rise edge, pk or hold in either window.

Before the step was limited, the same benches gave holds at tt with 48 nV/sqrt(Hz) and at tt_cold with 31 nV/sqrt(Hz), and the counts changed between runs of one deck. The one hold that was traced (tt_cold, 299.23 us) came from the peak latch changing state within one long step (doc/failures/noise_bench_latch_step.rst).

The noise_ac bench gave these figures on the settled core (``signoff sim signoff/medhold.toml noise_ac --corner tt`` and ``--corner ss_cold,ff_hot``, with ``--samples 0``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - vout_offset_mv
     - -0.57
     - -2.44
     - 0.87
   * - in_noise_uv
     - 14.1
     - 12.3
     - 16.1
   * - in_band_uv
     - 2756
     - 2582
     - 2959
   * - in_density_nv
     - 27.4
     - 23.6
     - 31.0
   * - out_noise_uv
     - 211
     - 164
     - 251
   * - out_noise_1m_uv
     - 42.7
     - 38.3
     - 49.1
   * - x_noise_mv
     - 44.8
     - 39.4
     - 44.5
   * - x_noise_1m_mv
     - 12.3
     - 12.5
     - 12.1

With no event in 200 us, these runs show only that false holds are not frequent. They say nothing of a rate near one a second.

First cut
---------

These figures are from the schematic of the first cut's cells, with 48 nV/sqrt(Hz) of white noise and steps of up to 20 ns, which the latch fault above can upset. The tt runs were the two that ``make noise`` ran then. The other corners were run by ``signoff sim signoff/medhold.toml noise --corner ss_cold`` and ``--corner ff_hot``, with the same noise file.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - noise_rms_mv
     - 0.285
     - 0.285
     - 0.285
   * - holds, pk_edges, resets
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - stop_edges, rise_edges
     - 25, 0
     - 29, 0
     - 1, 0
   * - device_rms_mv
     - 0.369
     - 0.369
     - 0.369
   * - holds_device, pk_edges_device, resets_device
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - stop_edges_device, rise_edges_device
     - 299, 0
     - 239, 0
     - 24, 0

The noise_ac run at tt gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - vout_offset_mv
     - 0.95
   * - in_noise_uv
     - 16.3
   * - in_band_uv
     - 2760
   * - in_density_nv
     - 32.4
   * - out_noise_uv
     - 217
   * - out_noise_1m_uv
     - 42.1
   * - out_total_uv
     - 330
   * - x_noise_mv
     - 63.5
   * - x_noise_1m_mv
     - 14.5

No hold fired and pk never rose at any corner, with the shaper noise alone or with the channel's own noise added. Stop rose many times and rise never passed the comparator's 400 ns persistence filter, so the arming kept the latch clear. For a CR-RC^4 noise the rms slope is sqrt(0.6) times the rms over tau, 0.46 mV/us at 0.3 mV, and the arm slope (about 4 mV/us at tt) is some 8 standard deviations out. Note that 400 us with no event does not show a false-trigger rate below 1 per second. It shows only that triggers are not frequent.

Before that filter existed, the second count at tt gave 7 rise edges and 4 holds in 200 us with the 30 uA gate, and 2 rise edges and 1 hold with a 250 ns filter (doc/failures/cmp_noise_arming.rst).

Channel noise against the 0.3 mV assumption, first cut
-----------------------------------------------------

Weighted by the shaper's noise shape, the channel's input-referred noise is 16 uV rms, 5% of the 0.3 mV assumed for the shaper, and adds about 0.2% to the total. The plain integral from 10 kHz to 10 MHz, 2.8 mV, is not a useful input figure. Most of it comes from 2 to 10 MHz, where the loop's gain has fallen to a few percent and referring the output noise to the input divides by that gain.

At the output the picture is different. Of the 217 uV rms at vout between 10 kHz and 10 MHz, only 42 uV lies below 1 MHz. The rest is near the loop's unity-gain frequency, where the closed loop peaks. A breakdown of an earlier run of the same bench put about half of it in the loads of the buffer's input stage. At the mirror gate x the same noise is 64 mV rms, 14 mV of it below 1 MHz. That is of the order of the swing of x from rest to either comparator threshold, which is why the channel's own noise reached the arm threshold before the persistence filter. The .noise figures are a linear estimate around the resting point, and the white noise of the transient's second half is an estimate of the same noise.

The first cut's noise_ac bench was run at tt only.

