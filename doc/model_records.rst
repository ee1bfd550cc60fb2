Model records
=============

This page was generated on 2026-12-21 from commit 843d638 by ``signoff sim model/records.toml records --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/records``
followed by ``python3 doc/records.py build/records/spec/records``, the two steps of ``make records``.

Every figure is the model's view. The model is built from block runs at each corner, with the
extracted DCCA core, and no run of the whole transistor filter enters it. The fc error
of a code is its corner frequency against the code times the step of its range
(9.29 kHz slow, 63.2 kHz fast).

Corner frequency
----------------

Every code from 8 to 63 of both ranges was computed. The error and the peaking are the
worst over those codes, with the code where each occurred.

.. list-table::
   :header-rows: 1

   * - corner
     - range
     - fc min, kHz
     - fc max, kHz
     - worst fc error, %
     - worst peaking, dB
   * - tt
     - slow
     - 77.7
     - 607.0
     - +4.73 (code 12)
     - 0.0002 (code 59)
   * - tt
     - fast
     - 519.9
     - 4084.1
     - +4.16 (code 20)
     - 0.0010 (code 59)
   * - ss_hot
     - slow
     - 62.0
     - 486.5
     - -16.99 (code 59)
     - 0.0003 (code 59)
   * - ss_hot
     - fast
     - 419.3
     - 3306.2
     - -17.80 (code 11)
     - 0.0010 (code 59)
   * - ss_cold
     - slow
     - 66.0
     - 513.2
     - -12.49 (code 59)
     - 0.0002 (code 59)
   * - ss_cold
     - fast
     - 445.1
     - 3419.1
     - -14.70 (code 59)
     - 0.0011 (code 59)
   * - ff_cold
     - slow
     - 98.5
     - 768.3
     - +32.86 (code 12)
     - 0.0002 (code 59)
   * - ff_cold
     - fast
     - 648.0
     - 5151.5
     - +31.13 (code 60)
     - 0.0010 (code 59)

Over the corners, fc runs from 62.0 kHz to 5.151 MHz.

Output noise
------------

Output noise is integrated from 10 kHz to 4 MHz at the differential output. The DCCA and
buffer densities are those of the block noise run at code 63 and are applied
unchanged at every code without interpolation, since the block noise run is made at one
code only. The resistor noise is taken at each corner's temperature.

.. list-table::
   :header-rows: 1

   * - corner
     - range
     - code 8, uVrms
     - code 16, uVrms
     - code 32, uVrms
     - code 63, uVrms
   * - tt
     - slow
     - 1338
     - 790
     - 467
     - 287
   * - tt
     - fast
     - 2077
     - 1247
     - 757
     - 445
   * - ss_hot
     - slow
     - 1282
     - 761
     - 447
     - 274
   * - ss_hot
     - fast
     - 1971
     - 1169
     - 704
     - 428
   * - ss_cold
     - slow
     - 1281
     - 755
     - 442
     - 267
   * - ss_cold
     - fast
     - 1946
     - 1146
     - 687
     - 408
   * - ff_cold
     - slow
     - 1436
     - 848
     - 507
     - 314
   * - ff_cold
     - fast
     - 2272
     - 1380
     - 834
     - 471

Distortion
----------

THD is taken at 100 kHz in the fast range at code 32.
The DCCA's pin-to-Z and Z-voltage curves and the buffers' transfer curves come from DC
sweeps of the blocks with their filter loads at the same corner. Each curve is fitted by
an odd polynomial up to order 9, and the half filter is solved by harmonic
balance over 9 harmonics with the linear model at each harmonic.
Nonlinearity with memory (loop gain of the buffers falling with frequency, junction
charge) is not modelled, so these figures hold the share of the DC curves only.

.. list-table::
   :header-rows: 1

   * - amplitude, Vppd
     - tt, dBc
     - ss_hot, dBc
     - ss_cold, dBc
     - ff_cold, dBc
   * - 0.5
     - -125.5
     - -106.6
     - -108.5
     - -130.5
   * - 1
     - -111.1
     - -95.1
     - -100.5
     - -117.8
   * - 1.5
     - -102.1
     - -85.8
     - -94.0
     - -109.8
   * - 2
     - -95.1
     - -74.1
     - -77.2
     - -103.4

.. image:: thd_model.png
