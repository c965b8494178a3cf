Fluctuation records
===================

The records bench (``model/records_bench.sv``) drives IIN of the model with a Lorentzian sensor current S(f) = S0 / (1 + (f/fL)²), with S0 = 1e-20 A²/Hz (0.1 nA/√Hz, 12.5 nA rms in all) and fL = 10 kHz, made as white Gaussian noise through an exact first-order update at fL from a fixed seed. Its corner lies between the 3 kHz and 20 kHz sections, so each channel sees its own share, and S0 lies far above the model's own noise, whose share of each prediction is given below. The model runs with its own noise on, at the code whose 20 kHz corner on the model lies nearest 20 kHz. Every corner is driven by the same source sequence, so the differences move together over the corners.

Each corner's record is 8,000,000 samples at 4 MHz (2 s), of which every 8th is kept. Each channel's variance is taken after a 2 ms settling head. The prediction integrates S(f) times the model's own |H(f)|² (``response_sq``) and adds the model's own noise PSD (``noise_psd``), both tabled by the bench on a grid of 100 points a decade, from 1/T, below which the record's mean removes the power, to 2 MHz. T is the record's length after its head.

The tolerance is 4 standard errors of a variance estimate of a band-limited Gaussian record, 4 / sqrt(B T), where B = (∫P df)² / ∫P² df is the equivalent bandwidth of the channel's predicted output PSD P. A difference is the measured variance less the predicted one, relative to the predicted one. Variances are in mV².

The tables were made on 2026-12-22 by ``make records`` (``scripts/records.py --samples 8000000 --keep 8 --source-seed 3 --seed 5``), with source seed 3 and model seed 5, from the parameter files ``tests/cases/model_params_CORNER.txt``.

tt
--

Trim code 19, corners on the model 3.027, 20.198, 101.098 kHz. The model's own noise makes up at most 0.0259 % of a predicted variance.

.. list-table:: Variances at tt
   :header-rows: 1

   * - Channel
     - Measured
     - Predicted
     - Difference
     - Tolerance
     - Verdict
   * - 3 kHz
     - 36.22
     - 36.36
     - -0.38 %
     - ±3.66 %
     - met
   * - 20 kHz
     - 106.4
     - 106.6
     - -0.17 %
     - ±2.16 %
     - met
   * - 100 kHz
     - 143.4
     - 143.3
     - +0.06 %
     - ±1.74 %
     - met

slow
----

Trim code 28, corners on the model 2.967, 19.806, 98.970 kHz. The model's own noise makes up at most 0.0193 % of a predicted variance.

.. list-table:: Variances at slow
   :header-rows: 1

   * - Channel
     - Measured
     - Predicted
     - Difference
     - Tolerance
     - Verdict
   * - 3 kHz
     - 42.23
     - 42.39
     - -0.37 %
     - ±3.66 %
     - met
   * - 20 kHz
     - 124.4
     - 124.7
     - -0.17 %
     - ±2.17 %
     - met
   * - 100 kHz
     - 167.8
     - 167.7
     - +0.06 %
     - ±1.74 %
     - met

fast
----

Trim code 3, corners on the model 2.993, 19.963, 99.919 kHz. The model's own noise makes up at most 0.0375 % of a predicted variance.

.. list-table:: Variances at fast
   :header-rows: 1

   * - Channel
     - Measured
     - Predicted
     - Difference
     - Tolerance
     - Verdict
   * - 3 kHz
     - 29.72
     - 29.84
     - -0.39 %
     - ±3.70 %
     - met
   * - 20 kHz
     - 88.47
     - 88.62
     - -0.17 %
     - ±2.17 %
     - met
   * - 100 kHz
     - 119.8
     - 119.8
     - +0.06 %
     - ±1.74 %
     - met
