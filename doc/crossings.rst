Crossings
=========

Each block's shortest bench ran once at each crossing of process, temperature, supply and passives below, on the netlists that the project's configuration gives (extracted where a block is drawn): the ac bench (the whole macro at the code its trim search finds), tia_loop and startup (codes 0 and 31) and cmfb_loop. Each cell gives the range over the values the bench printed and signoff's verdict on the row.

The table was made on 2026-12-22 by ``make crossings`` (``scripts/crossings.py --cores 6``).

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
     - 120.86 to 120.93, met
     - 53.194 to 66.877, met
     - 65.625 to 89.82, met
     - 0 to 61.851, met
   * - slow_hot
     - slow and hot at 1.62 V
     - ss
     - 1.62 V
     - 85 °C
     - high
     - 28
     - 121.22 to 121.3, met
     - 54.631 to 67.246, met
     - 62.208 to 89.779, met
     - 0 to 46.22, met
   * - fast_hot
     - fast and hot at 1.62 V
     - ff
     - 1.62 V
     - 85 °C
     - low
     - 5
     - 119.36 to 119.42, met
     - 49.544 to 62.694, met
     - 53.482 to 89.572, met
     - 0 to 44.787, met
   * - slow_passives_low
     - slow transistors, resistors and capacitors low
     - ss
     - 1.62 V
     - 0 °C
     - low
     - 8
     - 118.37 to 118.43, met
     - 46.296 to 60.304, met
     - 57.135 to 89.608, met
     - 0 to 41.601, met
   * - fast_passives_high
     - fast transistors, resistors and capacitors high
     - ff
     - 1.98 V
     - 85 °C
     - high
     - 26
     - 121.87 to 121.93, met
     - 58.476 to 68.991, met
     - 59.642 to 89.476, met
     - 0 to 52.503, met
