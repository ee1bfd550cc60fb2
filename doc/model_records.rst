Model records
=============

This page was generated on 2026-12-21 from commit f87ff87 by ``signoff sim model/records.toml records --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/records``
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
     - 77.8
     - 608.4
     - +4.88 (code 12)
     - 0.0003 (code 59)
   * - tt
     - fast
     - 522.1
     - 4081.6
     - +4.37 (code 12)
     - 0.0012 (code 63)
   * - ss_hot
     - slow
     - 62.1
     - 487.2
     - -16.85 (code 59)
     - 0.0003 (code 59)
   * - ss_hot
     - fast
     - 421.1
     - 3321.1
     - -17.33 (code 35)
     - 0.0011 (code 63)
   * - ss_cold
     - slow
     - 66.1
     - 514.5
     - -12.24 (code 59)
     - 0.0003 (code 59)
   * - ss_cold
     - fast
     - 446.3
     - 3409.4
     - -14.83 (code 59)
     - 0.0012 (code 63)
   * - ff_cold
     - slow
     - 98.6
     - 770.4
     - +33.05 (code 12)
     - 0.0003 (code 59)
   * - ff_cold
     - fast
     - 650.2
     - 5137.7
     - +31.11 (code 28)
     - 0.0012 (code 59)

Over the corners, fc runs from 62.1 kHz to 5.138 MHz.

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
     - 1106
     - 647
     - 378
     - 231
   * - tt
     - fast
     - 1665
     - 983
     - 588
     - 347
   * - ss_hot
     - slow
     - 1085
     - 640
     - 373
     - 228
   * - ss_hot
     - fast
     - 1631
     - 954
     - 569
     - 347
   * - ss_cold
     - slow
     - 1090
     - 639
     - 371
     - 222
   * - ss_cold
     - fast
     - 1620
     - 941
     - 556
     - 330
   * - ff_cold
     - slow
     - 1149
     - 671
     - 396
     - 243
   * - ff_cold
     - fast
     - 1753
     - 1048
     - 627
     - 356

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
     - -128.3
     - -108.8
     - -107.0
     - -132.1
   * - 1
     - -113.3
     - -97.5
     - -100.2
     - -119.5
   * - 1.5
     - -104.1
     - -88.0
     - -95.4
     - -111.5
   * - 2
     - -97.0
     - -75.6
     - -77.3
     - -105.1

.. image:: thd_model.png
