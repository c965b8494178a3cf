# field-sieve

field-sieve is the analog readout channel of a gas-sensor chip for fluctuation-enhanced sensing, a SKY130 hard macro. It turns the fluctuating current of a heated resistive or MOSFET gas sensor into four band-limited differential voltages, whose variances the chip's ADC and DSP read as a gas signature. A 1 MΩ transimpedance amplifier (TIA) feeds four fully differential first-order gm-C low-pass sections at 500 Hz, 3 kHz, 20 kHz and 100 kHz. A constant-gm bias makes every transconductance track 1/R of one resistor string, so one 5-bit code trims all four corners at production test. The macro shares a 1.8 V supply with the chip's digital logic. It contains no logic: the trim bits are pins and the 0.9 V reference comes from outside.

```
                        +---------------------------------------------+
  IIN  o---+            |  TIA                                        |
           |   Rf (1.073 MOhm) || Cf 0.194 pF                         |
  sensor   +--/\/\/\---||-----+     |                                |
  (bench)  |                  |     |           +------------------+ |   OUT500P/N
           +---|-\  opamp     +-----+--vtia-+-->| lowpass_500      |-+--o
               |  >-----------+             |   +------------------+ |   OUT3P/N
  VREF o---+---|+/                          +-->| lowpass_3k       |-+--o
           |                                |   +------------------+ |   OUT20P/N
           |                                +-->| lowpass_20k      |-+--o
           |                                |   +------------------+ |   OUT100P/N
           +-- (-) input of every section   +-->| lowpass_100k     |-+--o
               and CMFB reference               +------------------+ |
  TRIM[4:0] o--> bias: beta multiplier, start-up, trimmed string -----+ (currents to all)
```

## Datasheet

`doc/datasheet.rst` is the reference manual: pins, operation, the trim range, the production trim step by step with its tone level, the model, every specification row with its worst figure at each corner, and the main curves.

## Results

The first stage (three sections) was signed off by `SIGNOFF PASS` on 2026-12-22; its figures are in the datasheet. The second stage has added the 500 Hz section (OUT500P/N), an IIN pad estimate of the kit's ESD diodes and 2.3 pF in every sensor bench, res_xhigh_po feedback with a res_high_po share (1.073 MΩ), output common modes held on VREF by ratio, the 3 kHz section redrawn with its rows written out, and a start-up bench that loads the bias with the TIA and the four sections. The CI figures and wall time are under Use; `make mismatch`, `make crossings` and `make headroom` have not been run with four sections, so `doc/mismatch.rst`, `doc/crossings.rst` and `doc/headroom.txt` still describe three.

Open items are listed in `signoff/pending`: the decimator and its flow rows, the servo, the modulators, the clock buffer, the drawing of the remaining blocks and the top level, and the 20 kHz and 100 kHz wire estimates, whose sizing for 11 % non-MIM was withdrawn after review (doc/design_review.rst).

## Model and production trim

The real-number model (`model/`) is a SystemVerilog description of the TIA and the four sections, discrete-time at 4 MHz with an exact update of each pole pair. It takes its figures from the transistors of the same corner and draw: each section's Gm, node capacitance and mirror pole at codes 0, 16 and 31, the TIA's transimpedance and second-order terms, the noise densities from .noise and the supply gains at 10 kHz. The tester task (`tester/`) finds the trim code on the model by a binary search of the five bits with a 1 kHz and a 20 kHz tone of 0.03 µApp, then keeps the nearer of the code found and the next. Every bench characterises the model from its own transistors, runs the task on it in Verilator, and judges the transistors at the code the task found, in the same ngspice process (`benches/trim_search.spice`).

The macro has no on-chip logic: the trim bits are pins and the tester is a production program. So no OpenROAD flow applies, and the task's only logic checks are its self-checking bench over the model (row tester) and a reset test in Icarus, which fails on any unknown output.

## Layout

The bias with its trim array and the 3 kHz section are drawn by one klayout.db script each in `layout/`, with the kit's devices drawn directly by the few functions in `layout/devices.py`. `make layout` writes `build/gds/CELL.gds`. Each has a configuration of its own (`signoff/sieve_bias.toml`, `signoff/sieve_lowpass_3k.toml`) with the locked corners and one row on the block alone, which the run above passed with zero DRC errors (KLayout's deck and Magic's full rules) and an LVS match.

| Block | Size | Matching | Own row in the CI run under Use |
|---|---|---|---|
| sieve_bias | 95 × 254 µm | reference and K stacks in one common-centroid row array with dummies and a guard ring; output stacks mirrored about the array centre with the reference stacks spread between them; 55 string units in one array with two dummy units at each end and the trim segments inside | start-up, at most 71.8 µs |
| sieve_lowpass_3k | 496 × 409 µm | rows written out in the script: input pairs, sinks and common-mode sources in ABBA halves with dummies at every row end; CMFB pairs cross-coupled; each output between VSS shields on one layer; the 16 MIM units in a 4 × 4 common-centroid array inside a ring of dummies under a met5 VSS shield | common-mode loop, at least 89.0 degrees |

![sieve_bias](doc/layout_bias.png) ![sieve_lowpass_3k](doc/layout_lowpass_3k.png)

## Open items

The model's supply gain is taken at 10 kHz, the ripple row's frequency, and applied at every frequency, so the model does not predict supply ripple elsewhere. Typical parts trim to codes 18 to 20 rather than 15 or 16, since a string of equal steps cannot centre typical parts and keep its step at slow under about 3.8 %, which the trimmed population needs (doc/failures.rst).

## Use

The tools are those of the `chip` machine image: ngspice 45 with its shared library, Python 3 with NumPy and the klayout module, Verilator and Icarus Verilog, and `signoff`, the project's sign-off command, which the project needs and does not contain. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Build the layouts and the model, then run the whole channel at typical from power-up, which prints the 1 kHz transimpedances of the 3 kHz, 20 kHz and 100 kHz sections (`z1k_dbohm`) and the 500 Hz section's at 100 Hz (`z100_dbohm`):

    make main

Run the tests (the model build, pytest on the measurement code, the layouts, then `signoff run` on every configuration in `signoff/`, then the list of open items):

    make check

`.ci/run` installs what is missing and runs `make check`. Its last run on a clean clone of this design, with an empty HOME on an 8-core machine, ended `SIGNOFF OPEN` for fieldsieve (every failing item in `signoff/pending`) and `SIGNOFF PASS` for sieve_bias and sieve_lowpass_3k, in 3929 s: 2556 s of specification rows, 1150 s of planted faults and the two drawn blocks' configurations. Other simulations shared the machine for much of that run, so the figure is an upper bound, but it is well above the 25 minutes aimed at: each whole-macro operating point takes about 3000 Newton iterations under gmin stepping, and most benches run the production trim's six characterisation analyses first. The worst figures of that run: gain 119.09 to 121.50 dBΩ, main 118.49 to 121.36 dBΩ, main_500 119.08 to 121.44 dBΩ, trim -1.59 to +3.21 % (8 samples at each corner), TIA margin 47.9 degrees, common-mode margin 63.1 degrees, start-up 72.2 µs, cm_offset -7.5 to +7.6 mV, ripple_3k 0.0078 mV, supply current 62.6 µA. Longer runs are make targets whose results are kept in `doc/`: `make mismatch`, `make crossings`, `make headroom`, `make records`, `make tone`, `make thd-sweep`, `make noise-plot`, `make trim-plot` and `make plots`. `make model-cases` makes again the three characterisations in `tests/cases/` on which the tester's bench runs.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file, each device with the reason for its size |
| layout/ | one klayout.db script per drawn block and the device drawing functions |
| model/ | the real-number SystemVerilog model, its corner bench and its records bench |
| tester/ | the tester task, the program that runs it in the production trim, and its self-checking bench |
| benches/ | ngspice decks, the production trim as a deck include, and the Python benches for trim, hold, noise, headroom, model and tester |
| scripts/ | measurement code: corner extraction, tone amplitude and THD, variance, the ngspice session, the tables and plots of the records |
| tests/ | pytest tests of the measurement code with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the list of open items |
| doc/ | the datasheet, design review, failure notes, the records, plots |
