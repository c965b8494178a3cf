# field-sieve

field-sieve is the analog readout channel of a gas-sensor chip for fluctuation-enhanced sensing, a SKY130 hard macro. It turns the fluctuating current of a heated resistive or MOSFET gas sensor into three band-limited differential voltages, whose variances the chip's ADC and DSP read as a gas signature. A 1 MΩ transimpedance amplifier (TIA) feeds three fully differential first-order gm-C low-pass sections at 3 kHz, 20 kHz and 100 kHz. A constant-gm bias makes every transconductance track 1/R of one resistor string, so one 5-bit code trims all three corners at production test. The macro shares a 1.8 V supply with the chip's digital logic. It contains no logic: the trim bits are pins and the 0.9 V reference comes from outside.

```
                        +-------------------------------------------+
  IIN  o---+            |  TIA                                      |
           |   Rf (1.02 MOhm) || Cf 0.3 pF                          |
  sensor   +--/\/\/\---||-----+     |                              |
  (bench)  |                  |     |           +----------------+ |   OUT3P/N
           +---|-\  opamp     +-----+--vtia-+-->| lowpass_3k     |-+--o
               |  >-----------+             |   +----------------+ |   OUT20P/N
  VREF o---+---|+/                          +-->| lowpass_20k    |-+--o
           |                                |   +----------------+ |   OUT100P/N
           +-- (-) input of every section   +-->| lowpass_100k   |-+--o
               and CMFB reference               +----------------+ |
  TRIM[4:0] o--> bias: beta multiplier, start-up, trimmed string --+ (currents to all)
```

## Results

Every figure below comes from the schematic (SPICE netlists with junction areas and estimated wire loads, no layout), in the run of `make check` on a clean clone on 2026-12-21 that ended in `SIGNOFF OPEN`. The corners are tt (1.8 V, 27 °C), slow (ss, 1.62 V, 0 °C, resistors and capacitors high) and fast (ff, 1.98 V, 85 °C, resistors and capacitors low). Benches other than trim and hold run at code 16. Each cell gives the worst value, or the range, over the three channels and the mismatch samples where the row has them.

| Row (bench) | Limit | tt | slow | fast |
|---|---|---|---|---|
| Passband transimpedance at 100 Hz (ac) | 118 to 122 dBΩ | 119.97 to 120.02 | 121.06 to 121.11 | 118.59 to 118.64 |
| 1 kHz transimpedance from power-up (chain) | 118 to 122 dBΩ | 119.39 to 119.95 | 120.06 to 121.00 | 118.30 to 118.61 |
| Corner after trim, 8 samples (trim) | ±4 % | -0.63 to +2.03 | -2.15 to +1.36 | -0.71 to +2.80 |
| Trim code found, 8 samples (trim) | 0 to 31 | 17 to 20 | 27 to 29 | 1 to 6 |
| Corner held over 1.62 to 1.98 V and 0 to 85 °C (hold) | ±15 %, stretch ±8 % | -0.88 to +0.59 | -1.29 to +0.12 | -0.98 to +0.98 |
| Input-referred noise, 1 Hz to 100 kHz (noise) | 0.5 nA, stretch 0.3 nA | 0.118 | 0.107 | 0.142 |
| of which the xhigh_po bodies' 4kT/R, added by hand (noise) | | 0.023 | 0.021 | 0.025 |
| THD at 1 kHz, 0.2 µApp (thd) | 3 % | 0.63 | 1.22 | 0.23 |
| 20 kHz output ripple for 50 mV at 10 kHz on VDD, 4 samples (ripple) | 0.5 mV | 0.019 | 0.026 | 0.011 |
| Supply current from a transient (idd) | 150 µA | 59.1 | | |
| TIA loop phase margin (tia_loop) | 45° | 61.9 | 64.1 | 59.3 |
| CM loop phase margin, worst section (cmfb_loop) | 45° | 66.1 | 72.4 | 57.9 |
| Bias settling after a 1 µs and a 1 ms ramp (startup) | 200 µs | 35.9 | 40.5 | 32.2 |
| Model against transistors (model) | ±5 % | not built | | |
| Tester failures (tester) | 0 | not built | | |

The whole `make check` took 309 s of wall time on this machine's 8 cores, 306 s of it in the specification rows. Each trim run is one ngspice process of about 45 CPU seconds, over the 30 budgeted, because every operating point of the whole macro needs gmin stepping.

![IIN to each output at tt, slow and fast, schematic, code 16](doc/response.png)

`doc/response.png` is made by `make plots` from the ac bench.

## Open items

The macro is not signed off. `signoff/pending` lists what is not built yet: the real-number SystemVerilog model and its row, the SystemVerilog tester task and its row, the layouts of `sieve_bias` and `sieve_lowpass_3k`, the four planted faults, the variance measurement and the long records through the model. Every specification row that has a bench is met on the schematic.

Some design budgets are missed while the rows they serve are met. These figures come from development runs on the schematic, outside the table's run. The bias core runs at gm*R of 0.78 to 0.90 rather than 1 (operating points at codes 0, 16 and 31 over the three corners), because of body effect on the K devices. Without mismatch the 100 kHz channel sits 1.4 % below (slow) and 0.8 % above (fast) the 20 kHz one after trim (trim bench without samples), against 0.5 % of systematic skew. The section-to-section mismatch has been measured only on 4 to 8 samples, too few to show the 0.45 % sigma budget either way.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with the chip's digital logic |
| IIN | analog in | sensor current, held at VREF by the TIA |
| VREF | analog in | 0.9 V reference, gates only |
| TRIM4 to TRIM0 | digital in | static trim code, CMOS levels on VDD; a higher code gives higher corners |
| OUT3P/N, OUT20P/N, OUT100P/N | analog out | differential outputs, common mode at VREF, each loaded by 0.5 pF |

## Operation

The sensor current enters IIN, which the TIA holds at VREF. The TIA output is VREF less Rf times the input current, with Rf a string of res_xhigh_po and res_high_po segments (1.017 MΩ at typical, read by the noise bench on the schematic) and 0.3 pF of MIM capacitance across it. Each section takes the TIA output against VREF and gives a differential output whose passband gain is one, so every channel's passband transimpedance is Rf, about 120 dBΩ.

Each section is a fully differential first-order gm-C low-pass. The input OTA (Gm1) drives two MIM capacitors to VSS, a load OTA (Gm2) with crossed inputs sets the pole, and a CMFB amplifier holds the output common mode at VREF. Every OTA divides its output current in a PMOS output mirror (5:1, 2:1 and 1:1 in the 3, 20 and 100 kHz sections), and every input device is a copy of the bias core device at its current, so the three sections track each other over process, temperature and code.

The bias is an NMOS beta multiplier with K = 4 whose resistor is a string of 60 identical units, each a res_xhigh_po in series with a res_high_po. The mix gives the string a temperature coefficient of about -0.45e-3/K (schematic, string alone at 0, 27 and 85 °C with the coefficient restored), against -2.47e-3/K for res_xhigh_po alone. Its current goes out as mirrored currents to every block (2 µA to the opamp, 0.4 µA to each OTA and CMFB at the nominal string), so every transconductance in the macro follows 1/R. A start-up branch pulls the core's gate nodes until a sense device sees the core current, and leaves under 0.01 % of I_ref flowing once the core runs (schematic, operating points at codes 0 to 31 over the three corners).

### Trim

The string has a fixed part of 29 units and five switched segments of 16, 8, 4, 2 and 1 units of 11.9 kΩ. TRIMk high bypasses its segment through an nfet_01v8 switch, so code 31 gives 345 kΩ and code 0 gives 714 kΩ, 0.69 to 1.43 of the 500 kΩ nominal string in 31 equal steps. A higher code gives a lower string resistance, more current and higher corners.

The code is found at 27 °C and 1.8 V by this procedure:

1. Start from code 0.
2. For each bit from TRIM4 down to TRIM0, set it and compare the 20 kHz channel's response to a 20 kHz tone with its response to a 1 kHz tone. Keep the bit if the corner read from the two tones, for one real pole and with the 1 kHz tone's own loss included, is at or below 20 kHz.
3. Compare the code found with the next code up and keep the one whose corner lies nearer 20 kHz.

The trim and hold benches run this search on the transistors, in one ngspice process for each corner and mismatch sample, so that the code is judged on the very draw on which it was found. Until the SystemVerilog tester task exists, the search runs in `benches/trim.py`.

## Use

The tools are those of the `chip` machine image: ngspice 45 with its shared library, Python 3 with NumPy, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Run the whole channel at typical from power-up, which prints the three 1 kHz transimpedances (`z1k_dbohm`):

    make main

Run the tests (pytest on the measurement code, then `signoff run` on every configuration in `signoff/`, then the list of open items):

    make check

`.ci/run` installs what is missing and runs `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file, each device with the reason for its size |
| benches/ | ngspice decks and the Python benches for trim, hold and noise |
| scripts/ | measurement code: corner extraction, tone amplitude and THD, the ngspice session |
| tests/ | pytest tests of the measurement code, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, its locked limits and the list of open items |
| doc/ | design review and failure notes |
