Crossings
=========

Each block's shortest bench ran once at each crossing of process, temperature, supply and passives below, on the netlists that the project's configuration gives (extracted where a block is drawn): the ac bench (the whole macro at the code that the tester task finds on the model of the same draw), tia_loop and startup (codes 0 and 31) and cmfb_loop. Each cell gives the range over the values the bench printed and signoff's verdict on the row.

The table was made on 2026-12-22 by ``make crossings`` (``scripts/crossings.py``).

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - What it crosses
     - Process
     - Supply
     - Temperature
     - Passives
     - Code
     - gain (at least 118 and at most 122 dBOhm)
     - tia_stability (at least 45 deg)
     - cmfb_stability (at least 45 deg)
     - startup (at most 200 us)
   * - slow_cold
     - slow and cold at 1.98 V, the locked slow corner being at 1.62 V
     - ss
     - 1.98 V
     - 0 °C
     - high
     - 28
     - 120.71 to 120.78, met
     - 52.9 to 66.643, met
     - 65.6 to 89.82, met
     - 0 to 41.377, met
   * - slow_hot
     - slow and hot at 1.62 V
     - ss
     - 1.62 V
     - 85 °C
     - high
     - 28
     - 121.06 to 121.15, met
     - 54.327 to 67.004, met
     - 62.184 to 89.779, met
     - 0 to 55.955, met
   * - fast_hot
     - fast and hot at 1.62 V
     - ff
     - 1.62 V
     - 85 °C
     - low
     - 5
     - 119.21 to 119.27, met
     - 49.218 to 62.409, met
     - 53.466 to 89.576, met
     - 0 to 43.596, met
   * - slow_passives_low
     - slow transistors, resistors and capacitors low
     - ss
     - 1.62 V
     - 0 °C
     - low
     - 8
     - 118.22 to 118.28, met
     - 45.995 to 60.034, met
     - 57.068 to 89.608, met
     - 0 to 44.776, met
   * - fast_passives_high
     - fast transistors, resistors and capacitors high
     - ff
     - 1.98 V
     - 85 °C
     - high
     - 26
     - 121.72 to 121.78, met
     - 56.437 to 68.755, met
     - 59.63 to 89.477, met
     - 0 to 54.092, met
