Crossings
=========

Each block's shortest bench ran once at each crossing of process, temperature, supply and passives below, on the netlists that the project's configuration gives (extracted where a block is drawn): the ac bench (the whole macro at the code its trim search finds), tia_loop and startup (codes 0 and 31) and cmfb_loop. Each cell gives the range over the values the bench printed and whether the row's limit holds.

The table was made on 2026-12-21 by ``make crossings`` (``scripts/crossings.py``).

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
     - slow and cold
     - ss
     - 1.62 V
     - 0 °C
     - high
     - 26
     - 120.97 to 121.04, met
     - 54.023 to 68.099, met
     - 27.221 to 89.391, fails
     - 0 to 55.278, met
   * - slow_hot
     - slow and hot at 1.62 V
     - ss
     - 1.62 V
     - 85 °C
     - high
     - 26
     - 121.33 to 121.42, met
     - 55.529 to 68.532, met
     - 59.516 to 89.374, met
     - 0 to 41.487, met
   * - fast_hot
     - fast and hot at 1.62 V
     - ff
     - 1.62 V
     - 85 °C
     - low
     - 3
     - 119.48 to 119.54, met
     - 50.445 to 64.064, met
     - 50.916 to 89.394, met
     - 0 to 41.919, met
   * - slow_passives_low
     - slow transistors, resistors and capacitors low
     - ss
     - 1.62 V
     - 0 °C
     - low
     - 6
     - 118.49 to 118.55, met
     - 47.238 to 61.827, met
     - 52.449 to 89.256, met
     - 0 to 39.271, met
   * - fast_passives_high
     - fast transistors, resistors and capacitors high
     - ff
     - 1.98 V
     - 85 °C
     - high
     - 24
     - 121.99 to 122.05, fails
     - 58.696 to 70.286, met
     - 58.151 to 89.136, met
     - 0 to 54.185, met
