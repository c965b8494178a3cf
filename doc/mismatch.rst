Trim over mismatch
==================

The trim bench searched the code and measured every section's corner error on each mismatch sample at each process corner, at 27 °C and 1.8 V, on the netlists that the project's configuration gives (extracted where a block is drawn). A sample whose run failed or crashed stays in the table with its reason and is left out of the statistics.

The table was made on 2026-12-22 by ``make mismatch`` (``scripts/mismatch.py --samples 30 --seed 5``), which runs ``signoff sim signoff/fieldsieve.toml trim --corner CORNER --samples 30 --seed 5`` for each corner.

.. list-table:: Corner error after trim, in percent
   :header-rows: 1

   * - Corner
     - Section
     - Samples
     - Failed
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Mean + 3 sigma
     - Codes
   * - tt
     - 3 kHz
     - 30
     - 0
     - -0.359
     - 0.955
     - -3.225
     - +2.508
     - 18 to 20
   * - tt
     - 20 kHz
     - 30
     - 0
     - -0.069
     - 0.762
     - -2.354
     - +2.217
     - 18 to 20
   * - tt
     - 100 kHz
     - 30
     - 0
     - -0.047
     - 0.846
     - -2.584
     - +2.490
     - 18 to 20
   * - slow
     - 3 kHz
     - 30
     - 0
     - -0.217
     - 0.982
     - -3.164
     - +2.730
     - 27 to 29
   * - slow
     - 20 kHz
     - 30
     - 0
     - +0.113
     - 0.864
     - -2.478
     - +2.705
     - 27 to 29
   * - slow
     - 100 kHz
     - 30
     - 0
     - +0.014
     - 0.891
     - -2.660
     - +2.689
     - 27 to 29
   * - fast
     - 3 kHz
     - 30
     - 0
     - -0.298
     - 0.809
     - -2.724
     - +2.128
     - 3 to 6
   * - fast
     - 20 kHz
     - 30
     - 0
     - -0.049
     - 0.483
     - -1.499
     - +1.401
     - 3 to 6
   * - fast
     - 100 kHz
     - 30
     - 0
     - -0.208
     - 0.752
     - -2.463
     - +2.047
     - 3 to 6

Every sample, with its draw (the seed signoff gave it), its code and each section's error:

.. csv-table::
   :file: mismatch.csv
   :header-rows: 1
