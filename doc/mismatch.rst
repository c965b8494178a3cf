Trim over mismatch
==================

On each mismatch sample at each process corner, the trim bench characterised the model from the transistors at 27 °C and 1.8 V, ran the tester task on it in Verilator, and measured every section's corner error on the transistors at the code the task found, on the netlists that the project's configuration gives (extracted where a block is drawn). A sample whose run failed or crashed stays in the table with its reason and is left out of the statistics.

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
     - -0.282
     - 0.865
     - -2.877
     - +2.313
     - 18 to 20
   * - tt
     - 20 kHz
     - 30
     - 0
     - +0.008
     - 0.770
     - -2.302
     - +2.318
     - 18 to 20
   * - tt
     - 100 kHz
     - 30
     - 0
     - +0.028
     - 0.787
     - -2.333
     - +2.390
     - 18 to 20
   * - slow
     - 3 kHz
     - 30
     - 0
     - -0.324
     - 0.953
     - -3.184
     - +2.536
     - 27 to 29
   * - slow
     - 20 kHz
     - 30
     - 0
     - +0.006
     - 0.872
     - -2.609
     - +2.622
     - 27 to 29
   * - slow
     - 100 kHz
     - 30
     - 0
     - -0.089
     - 0.932
     - -2.885
     - +2.707
     - 27 to 29
   * - fast
     - 3 kHz
     - 30
     - 0
     - -0.238
     - 0.699
     - -2.335
     - +1.859
     - 3 to 6
   * - fast
     - 20 kHz
     - 30
     - 0
     - +0.011
     - 0.499
     - -1.485
     - +1.507
     - 3 to 6
   * - fast
     - 100 kHz
     - 30
     - 0
     - -0.148
     - 0.674
     - -2.171
     - +1.874
     - 3 to 6

Every sample, with its draw (the seed signoff gave it), its code and each section's error:

.. csv-table::
   :file: mismatch.csv
   :header-rows: 1
