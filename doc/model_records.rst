Model records
=============

This page was generated on 2026-12-22 from commit 63ff413 by ``signoff sim model/records.toml records --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/records``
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
     - 75.2
     - 591.7
     - +1.32 (code 28)
     - 0.0003 (code 59)
   * - tt
     - fast
     - 505.1
     - 3960.4
     - -1.24 (code 35)
     - 0.0012 (code 63)
   * - ss_hot
     - slow
     - 61.3
     - 483.3
     - -17.67 (code 19)
     - 0.0003 (code 59)
   * - ss_hot
     - fast
     - 415.8
     - 3288.5
     - -18.23 (code 11)
     - 0.0011 (code 63)
   * - ss_cold
     - slow
     - 62.6
     - 490.5
     - -16.25 (code 59)
     - 0.0003 (code 63)
   * - ss_cold
     - fast
     - 423.7
     - 3250.6
     - -18.61 (code 59)
     - 0.0013 (code 63)
   * - ff_cold
     - slow
     - 93.4
     - 734.8
     - +25.85 (code 60)
     - 0.0003 (code 59)
   * - ff_cold
     - fast
     - 619.3
     - 4889.1
     - +24.43 (code 28)
     - 0.0012 (code 59)

Over the corners, fc runs from 61.3 kHz to 4.889 MHz.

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
     - 1181
     - 692
     - 402
     - 242
   * - tt
     - fast
     - 1770
     - 1040
     - 616
     - 359
   * - ss_hot
     - slow
     - 1131
     - 667
     - 388
     - 234
   * - ss_hot
     - fast
     - 1697
     - 990
     - 586
     - 353
   * - ss_cold
     - slow
     - 1209
     - 710
     - 409
     - 241
   * - ss_cold
     - fast
     - 1788
     - 1031
     - 600
     - 351
   * - ff_cold
     - slow
     - 1242
     - 726
     - 423
     - 256
   * - ff_cold
     - fast
     - 1879
     - 1117
     - 662
     - 374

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
     - -127.3
     - -109.1
     - -135.5
     - -131.3
   * - 1
     - -112.8
     - -97.5
     - -109.2
     - -118.7
   * - 1.5
     - -103.8
     - -87.8
     - -94.3
     - -110.7
   * - 2
     - -96.8
     - -75.7
     - -78.2
     - -104.3

.. image:: thd_model.png
