Trim over mismatch
==================

The trim bench searched the code and measured every section's corner error on each mismatch sample at each process corner, at 27 °C and 1.8 V. A sample whose run failed or crashed stays in the table with its reason and is left out of the statistics.

The table was made on 2026-12-21 by ``make mismatch`` (``scripts/mismatch.py --samples 30 --seed 5``), which runs ``signoff sim signoff/fieldsieve.toml trim --corner CORNER --samples 30 --seed 5`` for each corner.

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
     - -0.561
     - 0.917
     - -3.313
     - +2.192
     - 16 to 18
   * - tt
     - 20 kHz
     - 30
     - 0
     - +0.055
     - 0.622
     - -1.811
     - +1.922
     - 16 to 18
   * - tt
     - 100 kHz
     - 30
     - 0
     - +0.192
     - 1.185
     - -3.363
     - +3.748
     - 16 to 18
   * - slow
     - 3 kHz
     - 30
     - 0
     - -0.692
     - 1.034
     - -3.794
     - +2.410
     - 25 to 27
   * - slow
     - 20 kHz
     - 30
     - 0
     - -0.017
     - 0.912
     - -2.752
     - +2.718
     - 25 to 27
   * - slow
     - 100 kHz
     - 30
     - 0
     - -0.371
     - 1.154
     - -3.835
     - +3.092
     - 25 to 27
   * - fast
     - 3 kHz
     - 30
     - 0
     - -0.552
     - 0.794
     - -2.934
     - +1.830
     - 1 to 5
   * - fast
     - 20 kHz
     - 30
     - 0
     - +0.001
     - 0.505
     - -1.513
     - +1.515
     - 1 to 5
   * - fast
     - 100 kHz
     - 30
     - 0
     - +0.388
     - 1.003
     - -2.620
     - +3.397
     - 1 to 5

Every sample, with its draw (the seed signoff gave it), its code and each section's error:

.. csv-table::
   :file: mismatch.csv
   :header-rows: 1
