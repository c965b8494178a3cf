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

RESULTS_TABLE

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with the chip's digital logic |
| IIN | analog in | sensor current, held at VREF by the TIA |
| VREF | analog in | 0.9 V reference, gates only |
| TRIM4 to TRIM0 | digital in | static trim code, CMOS levels on VDD; a higher code gives higher corners |
| OUT3P/N, OUT20P/N, OUT100P/N | analog out | differential outputs, common mode at VREF, each loaded by 0.5 pF |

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
