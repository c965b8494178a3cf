Trim over mismatch
==================

The trim bench searched the code and measured every section's corner error on each mismatch sample at each process corner, at 27 °C and 1.8 V. A sample whose run failed or crashed stays in the table with its reason and is left out of the statistics.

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
     - -0.354
     - 0.987
     - -3.316
     - +2.608
     - 17 to 20
   * - tt
     - 20 kHz
     - 30
     - 0
     - -0.080
     - 0.617
     - -1.930
     - +1.770
     - 17 to 20
   * - tt
     - 100 kHz
     - 30
     - 0
     - -0.090
     - 0.856
     - -2.659
     - +2.479
     - 17 to 20
   * - slow
     - 3 kHz
     - 30
     - 0
     - -0.538
     - 0.888
     - -3.203
     - +2.127
     - 27 to 29
   * - slow
     - 20 kHz
     - 30
     - 0
     - -0.222
     - 0.903
     - -2.930
     - +2.486
     - 27 to 29
   * - slow
     - 100 kHz
     - 30
     - 0
     - -0.368
     - 0.858
     - -2.941
     - +2.205
     - 27 to 29
   * - fast
     - 3 kHz
     - 30
     - 0
     - -0.226
     - 0.850
     - -2.776
     - +2.323
     - 2 to 7
   * - fast
     - 20 kHz
     - 30
     - 0
     - +0.005
     - 0.510
     - -1.524
     - +1.533
     - 2 to 7
   * - fast
     - 100 kHz
     - 30
     - 0
     - -0.169
     - 0.897
     - -2.859
     - +2.520
     - 2 to 7

Every sample, with its draw (the seed signoff gave it), its code and each section's error:

.. csv-table::
   :file: mismatch.csv
   :header-rows: 1
