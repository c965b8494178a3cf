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
     - -2.355
     - +2.216
     - 18 to 20
   * - tt
     - 100 kHz
     - 30
     - 0
     - -0.072
     - 0.845
     - -2.607
     - +2.462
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
     - +0.111
     - 0.864
     - -2.480
     - +2.703
     - 27 to 29
   * - slow
     - 100 kHz
     - 30
     - 0
     - -0.039
     - 0.890
     - -2.709
     - +2.631
     - 27 to 29
   * - fast
     - 3 kHz
     - 30
     - 0
     - -0.297
     - 0.809
     - -2.724
     - +2.129
     - 3 to 6
   * - fast
     - 20 kHz
     - 30
     - 0
     - -0.048
     - 0.483
     - -1.498
     - +1.402
     - 3 to 6
   * - fast
     - 100 kHz
     - 30
     - 0
     - -0.213
     - 0.751
     - -2.468
     - +2.041
     - 3 to 6

Every sample, with its draw (the seed signoff gave it), its code and each section's error:

.. csv-table::
   :file: mismatch.csv
   :header-rows: 1
