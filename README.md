# field-sieve

field-sieve is the analog readout channel of a gas-sensor chip for fluctuation-enhanced sensing, a SKY130 hard macro. It turns the fluctuating current of a heated resistive or MOSFET gas sensor into three band-limited differential voltages, whose variances the chip's ADC and DSP read as a gas signature. A 1 MΩ transimpedance amplifier (TIA) feeds three fully differential first-order gm-C low-pass sections at 3 kHz, 20 kHz and 100 kHz. A constant-gm bias makes every transconductance track 1/R of one resistor string, so one 5-bit code trims all three corners at production test. The macro shares a 1.8 V supply with the chip's digital logic. It contains no logic: the trim bits are pins and the 0.9 V reference comes from outside.

```
                        +-------------------------------------------+
  IIN  o---+            |  TIA                                      |
           |   Rf (1.027 MOhm) || Cf 0.2 pF                         |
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

Every figure in the table comes from one run of `.ci/run` (`make check`) on a clean clone on 2026-12-22, which took 334 s of wall time on this machine's 8 cores and ended in `SIGNOFF OPEN`. The bias (`sieve_bias`) and the 3 kHz section (`sieve_lowpass_3k`) are simulated from their extracted layouts, capacitance only; the opamp, the TIA feedback and the 20 kHz and 100 kHz sections are simulated from their schematics, with junction areas and estimated wire loads. The corners are tt (1.8 V, 27 °C), slow (ss, 1.62 V, 0 °C, resistors and capacitors high) and fast (ff, 1.98 V, 85 °C, resistors and capacitors low). Every bench finds the trim code in its own ngspice process with the production search at 27 °C and 1.8 V, then measures at its own temperature and supply; the codes found were 18 to 20 at tt, 28 to 29 at slow and 4 to 6 at fast. The loop and start-up benches run at codes 0 and 31 instead, which bracket every code a part can ship with, and the two stability rows also at 0 and 85 °C and 1.62 and 1.98 V. Each cell gives the range over the three channels, the codes and conditions, and the mismatch samples where the row has them. In the last column, mixed means the bias and the 3 kHz section extracted and the other blocks schematic.

| Row (bench) | Limit | tt | slow | fast | Netlists |
|---|---|---|---|---|---|
| Passband transimpedance at 100 Hz (ac) | 118 to 122 dBΩ | 120.0 to 120.1 | 120.7 to 120.8 | 119.2 to 119.3 | mixed |
| 1 kHz transimpedance from power-up (chain) | 118 to 122 dBΩ | 119.4 to 120.0 | 120.1 to 120.7 | 118.7 to 119.2 | mixed |
| Corner after trim, 8 samples (trim) | ±4 % | -1.52 to +2.73 | -1.47 to +2.57 | -1.17 to +1.85 | mixed |
| Corner held over 1.62 to 1.98 V and 0 to 85 °C (hold) | ±15 %, stretch ±8 % | -1.17 to +1.62 | -0.86 to +0.79 | -1.54 to +2.56 | mixed |
| Input-referred noise, 1 Hz to 100 kHz (noise) | 0.5 nA, stretch 0.3 nA | 0.108 | 0.095 | 0.131 | mixed |
| THD at 1 kHz, 0.2 µApp (thd) | 3 % | 1.16 | 1.16 | 0.96 | mixed |
| 20 kHz output ripple for 50 mV at 10 kHz on VDD, 4 samples (ripple) | 0.5 mV | 0.015 | 0.031 | 0.008 | mixed |
| Supply current from a transient (idd) | 150 µA | 60.6 | | | mixed |
| TIA loop phase margin (tia_loop) | 45° | 50.7 | 52.8 | 48.1 | mixed |
| CM loop phase margin, every section (cmfb_loop) | 45° | 57.4 | 61.8 | 52.4 | mixed |
| Bias settling after a 1 µs and a 1 ms ramp (startup) | 200 µs | 35.2 | 42.1 | 32.0 | bias extracted |
| Start-up branch let go, kick node once settled (startup, own row) | 0.1 V | 0.017 | 0.014 | 0.020 | bias extracted |
| Model against transistors (model) | ±5 % | not built | | |  |
| Tester failures (tester) | 0 | not built | | |  |

The same run planted two faults and caught both: a TIA feedback capacitor entered at a tenth of its width fails the TIA stability row (2.0 to 8.3 degrees), and a layout script with the TRIM0 and TRIM1 switch gates exchanged fails LVS of the bias.

![IIN to each output at tt, slow and fast, at the trimmed codes](doc/response.png)

`doc/response.png` is made by `make plots` from the ac bench, with the bias and the 3 kHz section extracted.

### Trimmed population, crossings and headroom

Three longer runs are made outside CI and kept with their command and date:

- `make mismatch` trims 30 mismatch samples at each corner (seed 5). Every channel's mean ± 3 sigma lies within -3.23 to +2.51 % (tt), -3.16 to +2.73 % (slow) and -2.72 to +2.13 % (fast), and the codes found are 18 to 20, 27 to 29 and 3 to 6. No draw failed. The table is in `doc/mismatch.rst`.
- `make crossings` runs each block's shortest bench once at slow and cold (1.98 V), slow and hot (1.62 V), fast and hot (1.62 V), and with the passives against the transistors. Every row holds there. The gain spans 118.2 dBΩ (slow transistors, passives low) to 121.8 dBΩ (fast transistors, passives high), and the TIA's phase margin falls to 46.0 degrees at slow with passives low. The table is in `doc/crossings.rst`.
- `make headroom` prints every transistor's vds - vdsat on the whole macro at its trimmed code with the full input swing. Every device that must saturate (for a series stack, its drain-end device) keeps at least 55 mV at slow and cold, 68 mV at slow and hot and 85 mV at fast and hot. The listing is in `doc/headroom.txt`.

All three use the same netlists as the table, extracted for the two drawn blocks.

## Layout

The bias with its trim array and the 3 kHz section are drawn by one klayout.db script each in `layout/`, with the kit's devices drawn directly by the few functions in `layout/devices.py`. `make layout` writes `build/gds/CELL.gds`. Each has a configuration of its own (`signoff/sieve_bias.toml`, `signoff/sieve_lowpass_3k.toml`) with the locked corners and one row on the block alone, which the run above passed with zero DRC errors (KLayout's deck and Magic's full rules) and an LVS match.

| Block | Size | Matching | Own row in the run above |
|---|---|---|---|
| sieve_bias | 93 × 225 µm | reference and K stacks in one common-centroid row array with dummies and a guard ring; output stacks mirrored about the array centre with the reference stacks spread between them; 55 string units in one array with two dummy units at each end and the trim segments inside | start-up, at most 42.1 µs |
| sieve_lowpass_3k | 411 × 370 µm | Gm1 and Gm2 input pairs in halves, ABBA, each in a guard ring; CMFB pairs cross-coupled; mirrors, sinks, diodes and tails interleaved; the 16 MIM units in a 4 × 4 common-centroid array inside a ring of 20 dummies | common-mode loop, at least 89.2 degrees |

![sieve_bias](doc/layout_bias.png) ![sieve_lowpass_3k](doc/layout_lowpass_3k.png)

## Open items

The macro is not signed off. `signoff/pending` lists what is not built or met: the real-number SystemVerilog model and its row, the SystemVerilog tester task and its row (its tones must stay at or below 0.03 µApp), the circuit fault that must move a figure of the model, the logic fault, the variance measurement and the long records through the model. The tester's own transient check of its tone level waits for the tester.

Typical parts land near code 18 rather than 15 or 16. The string needed at fast is 1.84 times the one needed at slow, so a string of equal steps in ohms cannot centre typical parts and keep its step at slow under about 3.8 %, which the ±4 % row needs for the trimmed population.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with the chip's digital logic |
| IIN | analog in | sensor current, held at VREF by the TIA |
| VREF | analog in | 0.9 V reference, gates only |
| TRIM4 to TRIM0 | digital in | static trim code, CMOS levels on VDD; a higher code gives higher corners |
| OUT3P/N, OUT20P/N, OUT100P/N | analog out | differential outputs, common mode at VREF, each loaded by 0.5 pF |

## Operation

The sensor current enters IIN, which the TIA holds at VREF. The TIA output is VREF less Rf times the input current, with Rf nine equal res_high_po segments (1.027 MΩ) and 0.2 pF of MIM capacitance across it. The opamp runs at about 60 MHz, so the closed loop stays flat well past 100 kHz. Each section takes the TIA output against VREF and gives a differential output whose passband gain is one, so every channel's passband transimpedance is Rf, about 120 dBΩ.

Each section is a fully differential first-order gm-C low-pass. The input OTA (Gm1) drives two MIM capacitors to VSS, a load OTA (Gm2) with crossed inputs sets the pole, and a CMFB amplifier holds the output common mode at VREF. Every OTA divides its output current in a PMOS output mirror (5:1, 2:1 and 1:1 in the 3, 20 and 100 kHz sections). Every input device is two halves of the bias core's W/L at its current, so the three sections track each other over process, temperature and code. The 3 kHz and 100 kHz outputs carry a small gate capacitor each, which keeps their share of capacitance that does not follow the MIM corner equal to the 20 kHz node's and cancels what is left of the TIA's response at 100 kHz.

The bias is an NMOS beta multiplier with K = 4 and self-biased cascodes. The reference, K and output-copy devices are series stacks at four times the area of an input half with the same W/L, so a draw's common shift stays small. The bias runs at I·R of about 75 mV for a nominal overdrive near 150 mV and 0.14 µA of reference current at mid string. Its resistor is a string of 55 identical units of about 15 kΩ, each a res_xhigh_po in series with a res_high_po, whose mix gives the string a temperature coefficient of about -0.45e-3/K. Its current goes out as mirrored currents to every block (about 2 µA to the opamp, 2·I_ref to each OTA and CMFB), so every transconductance in the macro follows 1/R. A start-up branch pulls the core's gate nodes until a sense device sees the core current. The sense device is eight times the reference's W/L, so it outpulls the branch's pull-up even on fast parts at 1.98 V and 0 °C, and the branch then lets go entirely.

### Trim

The string has a fixed part of 24 units and five switched segments of 16, 8, 4, 2 and 1 units. TRIMk high bypasses its segment through an nfet_01v8 switch, so code 31 leaves 24 units (about 360 kΩ) and code 0 all 55 (about 825 kΩ) in 31 equal steps. A higher code gives a lower string resistance, more current and higher corners.

The code is found at 27 °C and 1.8 V by this procedure:

1. Start from code 0.
2. For each bit from TRIM4 down to TRIM0, set it and compare the 20 kHz channel's response to a 20 kHz tone with its response to a 1 kHz tone. Keep the bit if the corner read from the two tones, for one real pole and with the 1 kHz tone's own loss included, is at or below 20 kHz.
3. Compare the code found with the next code up and keep the one whose corner lies nearer 20 kHz.

The tones must stay at or below 0.03 µApp, since a full-scale tone compresses the 20 kHz channel's reading and trims a part high. Until the SystemVerilog tester exists the search runs on the transistors, in `benches/trim.py` for the Python benches and in `benches/trim_search.spice` for the decks, in the same ngspice process as the measurement, so that the code is judged on the very draw on which it was found.

## Use

The tools are those of the `chip` machine image: ngspice 45 with its shared library, Python 3 with NumPy and the klayout module, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Run the whole channel at typical from power-up, which prints the three 1 kHz transimpedances (`z1k_dbohm`):

    make main

Run the tests (pytest on the measurement code, the layouts, then `signoff run` on every configuration in `signoff/`, then the list of open items):

    make check

`.ci/run` installs what is missing and runs `make check`. `make layout`, `make plots`, `make mismatch`, `make crossings` and `make headroom` build the GDS files, the response plot and the three records above.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file, each device with the reason for its size |
| layout/ | one klayout.db script per drawn block and the device drawing functions |
| benches/ | ngspice decks, the production search as a deck include, and the Python benches for trim, hold, noise and headroom |
| scripts/ | measurement code: corner extraction, tone amplitude and THD, the ngspice session, the mismatch and crossings tables |
| tests/ | pytest tests of the measurement code with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the list of open items |
| doc/ | design review, failure notes, the mismatch, crossings and headroom records, plots |
