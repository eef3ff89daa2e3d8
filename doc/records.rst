Records
=======

These figures come from the real-number model, run on the block figures that the model
testbench measured at each corner on the extracted core, and are too long for CI. The page,
records_kvco.png and records_spectrum.png are written by `make records` (python3 -m
pirl.records), here from make records on 2307058 of 2026-12-23 (the records step rerun after a path fix in pirl/model.py). The phase noise and jitter rest on the .noise estimate of
the ring and are estimates.

Lock time and jitter over seeds
-------------------------------

Each corner ran from power-up with vctrl at ground with seeds 1 to 20. Lock time is
the loop testbench's definition, and jitter is integrated from 10 kHz to 25 MHz over 200 us.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock time, mean (ns)
     - Lock time, range (ns)
     - Jitter, mean (ps rms)
     - Jitter, range (ps rms)
   * - tt
     - 1700
     - 1700 to 1700
     - 3.941
     - 3.844 to 4.045
   * - ss_cold
     - 1900
     - 1900 to 1900
     - 4.073
     - 3.941 to 4.201
   * - ff_hot
     - 1420
     - 1420 to 1420
     - 2.875
     - 2.815 to 2.939

Tuning linearity
----------------

Kvco is the slope between neighbouring points of the model testbench's tuning sweep (100 mV
steps, 20 mV from 0.7 to 1.2 V). The table gives its least and greatest value with vctrl from
0.4 to 1.4 V, where the pump is specified, beside the slope at lock that the
phase margin uses. Below about 0.55 V the ring runs on the floor that its weak paths set, so
Kvco there is near zero and may be slightly negative.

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
     - 710
   * - ff_hot
     - 811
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
     - -127.5
     - -59.8
   * - 100 kHz
     - -126.7
     - -79.6
   * - 1 MHz
     - -113.2
     - -99.6
   * - 10 MHz
     - -118.5
     - -119.6

Below the loop's bandwidth the locked spectrum is flat rather than falling. The detector
samples the phase once a reference period, so the ring's noise near each multiple of 50 MHz
folds into the loop's band. The folded noise of the ring alone, summed over both sidebands of
the first 100 multiples, is -128.4 dBc/Hz, against -127.5 dBc/Hz at 10 kHz.

.. image:: figures/records_spectrum.png
