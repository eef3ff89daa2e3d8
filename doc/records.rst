Records
=======

These figures come from the real-number model, run on the block figures that the model
testbench measured at each corner on the extracted core, and are too long for CI. The page,
records_kvco.png and records_spectrum.png are written by `make records` (python3 -m
pirl.records), here from make records on 23df83d of 2026-12-24. The phase noise and jitter rest on the .noise estimate of
the ring and are estimates.

Lock time and jitter over seeds
-------------------------------

Each corner ran from power-up with vctrl at ground with seeds 1 to 20, once in each
setting with bw held from power-up. Lock time is the loop testbench's definition, with its last
window ending at 3 us in the wide setting and at 6 us in the narrow one.
Jitter is integrated from 10 kHz to 25 MHz over 200 us. Each cell gives the mean over the
seeds and, in parentheses, their range.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock time, wide (ns)
     - Lock time, narrow (ns)
     - Jitter, wide (ps rms)
     - Jitter, narrow (ps rms)
   * - tt
     - 1700 (1700 to 1700)
     - 3420 (3420 to 3420)
     - 3.932 (3.823 to 4.027)
     - 5.667 (5.420 to 5.848)
   * - ss_cold
     - 1859 (1840 to 1860)
     - 4100 (4100 to 4100)
     - 4.064 (3.925 to 4.189)
     - 5.775 (5.514 to 5.984)
   * - ff_hot
     - 1440 (1440 to 1440)
     - 3220 (3220 to 3220)
     - 2.859 (2.794 to 2.942)
     - 4.158 (3.978 to 4.270)

The transistors' narrow loop from power-up at tt, the loop testbench with bw held at 1 and run to
6 us on the same netlists (bench loop_narrow of crossings/pirl.toml, in the same make records),
locks in 3400 ns, against 3420 ns for the model over the seeds above
(+0.6%).

Tuning linearity
----------------

Kvco is the slope between neighbouring points of the model testbench's tuning sweep (100 mV
steps from 0 V to the supply, and 20 mV steps around the crossing of 400 MHz). The table gives
its least and greatest value with vctrl from 0.4 to 1.4 V, where the pump is specified,
beside the slope at lock that the phase margin uses. Below about 0.55 V the ring runs on the
floor that its weak paths set, so Kvco there is near zero and may be slightly negative.

.. list-table::
   :header-rows: 1

   * - Corner
     - Kvco at lock (MHz/V)
     - Least, 0.4 to 1.4 V (MHz/V)
     - Greatest, 0.4 to 1.4 V (MHz/V)
   * - tt
     - 754
     - -39
     - 756
   * - ss_cold
     - 555
     - -12
     - 706
   * - ff_hot
     - 810
     - -59
     - 822

.. image:: figures/records_kvco.png

Phase-noise spectrum
--------------------

One run of 2 ms at tt after lock, Welch-averaged over segments of
200000 periods. The dashed line is the ring alone, from the .noise estimate that the
model carries.

.. list-table::
   :header-rows: 1

   * - Offset
     - Locked (dBc/Hz)
     - Ring alone (dBc/Hz)
   * - 10 kHz
     - -126.5
     - -59.8
   * - 100 kHz
     - -126.7
     - -79.6
   * - 1 MHz
     - -113.2
     - -99.6
   * - 10 MHz
     - -118.4
     - -119.6

Below the loop's bandwidth the locked spectrum is flat rather than falling. The detector
samples the phase once a reference period, so the ring's noise near each multiple of 50 MHz
folds into the loop's band. The folded noise of the ring alone, summed over both sidebands of
the first 100 multiples, is -128.4 dBc/Hz, against -126.5 dBc/Hz at 10 kHz.

.. image:: figures/records_spectrum.png
