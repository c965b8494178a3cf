field-sieve datasheet
=====================

field-sieve is the analog readout channel of a gas-sensor chip for fluctuation-enhanced sensing, a SKY130 hard macro. A 1 MΩ transimpedance amplifier (TIA) holds the sensor at a 0.9 V reference and feeds three fully differential first-order gm-C low-pass sections at 3 kHz, 20 kHz and 100 kHz. The chip's ADC and DSP read the variance of each output as a gas signature. A constant-gm bias makes every transconductance follow 1/R of one resistor string, so a single 5-bit code trims all three corners at production test, and the corners then hold over supply and temperature.

The macro contains no logic. The trim bits are pins, the code is found by a production test program, and the reference comes from outside.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, shared with the chip's digital logic
   * - IIN
     - analog in
     - sensor current, held at VREF by the TIA
   * - VREF
     - analog in
     - 0.9 V reference; it drives gates only
   * - TRIM4 to TRIM0
     - digital in
     - static trim code at CMOS levels on VDD; a higher code gives higher corners
   * - OUT500P/N, OUT3P/N, OUT20P/N, OUT100P/N
     - analog out
     - differential outputs with their common mode at VREF, each to drive 0.5 pF

The IIN pad's ESD diode to the supply side must return to the pad ring's own rail, not to the shared VDD: through its junction capacitance it turns supply ripple into input current, which Rf passes on as signal (about 1 mV at the 20 kHz outputs for 50 mV at 10 kHz with a 0.45 pF diode, ripple bench at tt).

Operation
---------

The sensor current enters IIN, which the TIA holds at VREF. The TIA output is VREF less Rf times the input current. Rf is nine equal res_high_po segments of 1.027 MΩ in all, with 0.2 pF of MIM capacitance across it, and the opamp runs at about 60 MHz, so the closed loop stays flat well past 100 kHz. Each section takes the TIA output against VREF and gives a differential output with a passband gain of one, so every channel's passband transimpedance is Rf, about 120 dBΩ.

Each section is a fully differential first-order gm-C low-pass. The input transconductor (Gm1) drives two MIM capacitors to VSS, a load transconductor (Gm2) with crossed inputs sets the pole, and a common-mode feedback amplifier holds the output common mode at VREF. Each transconductor divides its output current in a PMOS output mirror (5:1, 2:1 and 1:1 in the 3, 20 and 100 kHz sections), whose pole lies about twelve times above the section's corner and raises the corner by about a tenth. Every input device is two halves of the bias core's W/L at its current, so the three sections track each other over process, temperature and code.

The bias is an NMOS beta multiplier with K = 4 and self-biased cascodes, at an I·R of about 75 mV, a nominal overdrive near 150 mV and 0.14 µA of reference current at mid string. Its resistor is a string of 55 identical units of about 15 kΩ, each a res_xhigh_po in series with a res_high_po, whose mix gives the string a temperature coefficient of about -0.45e-3/K. A start-up branch pulls the core's gate nodes until a sense device sees the core current, then lets go entirely.

The fourth section (500 Hz) follows the same pattern with a 30:1 series-parallel division in the PMOS mirror of units of W = 1.2, L = 20 um, whose pole sits at 12.5 times its corner as the 20 kHz section's does, cascoded sinks, and eight MIM units of 32.44 um a side per output. Its passband transimpedance is read at 100 Hz (chain bench at tt: 120.04 dBΩ, bias and 3 kHz section extracted, the rest schematic). The tables below still give the signed-off first stage's figures for the three upper sections; the second stage's rows are listed in the README with the runs that gave them.

The bias current settles within 1 % in 54 to 94 us after a step of the code between 0 and 31, at tt, slow and fast (code_step bench, schematic); each section's outputs then settle with its own pole.

Trim range
----------

The string has a fixed part of 24 units and five switched segments of 16, 8, 4, 2 and 1 units. TRIMk high bypasses its segment, so code 31 leaves 24 units (about 360 kΩ) and code 0 all 55 (about 825 kΩ) in 31 equal steps. A higher code gives a lower string resistance, more current and higher corners.

.. list-table:: The 20 kHz channel's corner at the ends of the code range, from the model characterised at each corner's own temperature and supply (model bench, run of ``make model-cases`` on 2026-12-22, bias and 3 kHz section extracted)
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 31
     - Code found by the tester
   * - tt (27 °C, 1.8 V)
     - 13.88 kHz
     - 28.52 kHz
     - 19
   * - slow (0 °C, 1.62 V)
     - 10.58 kHz
     - 21.88 kHz
     - 28
   * - fast (85 °C, 1.98 V)
     - 19.02 kHz
     - 37.92 kHz
     - 3

The 3 kHz and 100 kHz channels move with the 20 kHz channel in the same ratio, within the section-to-section mismatch.

Production trim
---------------

The code is found at 27 °C and 1.8 V by the tester task (``tester/sieve_trim_tester.sv``), a production program in SystemVerilog:

1. Start from code 0.
2. For each bit from TRIM4 down to TRIM0, set it, then apply a 1 kHz tone and a 20 kHz tone of 0.03 µApp (15 nA peak) into IIN in turn. Let each settle for 0.5 ms and read the 20 kHz channel's amplitude over the next 2 ms by quadrature sums over whole periods.
3. Keep the bit if the ratio of the two amplitudes is at or below 0.70799. That is the ratio a single pole at 20 kHz gives, so the 1 kHz tone's own loss of 0.011 dB is carried.
4. Read the code found and the next code up the same way. From each ratio r, take the single-pole corner sqrt((1 kHz² - r²·(20 kHz)²)/(r² - 1)), and keep the code whose corner lies nearer 20 kHz, the lower on a tie.
5. Apply the code. The part is failed, with the code found left on its pins, if a reading gives no single-pole corner or if the code leaves its 20 kHz corner more than 3 % from the target, which only a part outside the code range can do.

Each trial takes 10,000 samples per tone at 4 MHz, and a search takes seven trials at most, 35 ms of test time. The task's module is started by a start input after a reset, reports busy, done and fault, and holds the code on the trim pins until the next start or reset.

The tone must stay at or below 0.03 µApp. A larger tone compresses the 20 kHz reading and trims a part high: the compression grows as the square of the tone. One transistor transient at 0.03 µApp against an AC analysis of the same part at the trimmed code gave the ratio within -0.073 % at tt, -0.073 % at slow and -0.060 % at fast, against the 0.1 % allowed (``make tone``, 2026-12-22, listed in ``doc/tone.txt``, bias and 3 kHz section extracted).

In the benches the task runs in Verilator on the model of the very draw being judged. Every bench characterises the model from its own transistors (``benches/trim_search.spice``), runs the task on it, and then measures the transistors at the code the task found, in the same ngspice process. Every row is therefore judged at the code a shipped part would have.

The model
---------

The real-number model (``model/``) is discrete-time at 4 MHz. The TIA is vtia = R·iin / (1 + a1·s + a2·s²), and each section is A·vin / (1 + s·C/Gm + s²·C/(Gm·ωm)), with ωm the transconductors' mirror pole. Each pole pair is updated exactly for an input held over a sample, from the matrix exponential in closed form. The model adds the supply's share of each output and, on request, its own noise.

Its figures come from the transistors of the same corner and draw, at codes 0, 16 and 31. From each of these codes it takes the TIA's transimpedance and second-order terms from the sensor's AC response at 10 Hz and 316 kHz, each section's passband gain at 10 Hz, and each section's output admittance read with a differential test current, Y = Gm/(1 + jf/fm) + j2πfC. Gm is read at 10 Hz, and C and fm at one point above the corner. The model takes 1/Gm, 1/fm and the rest as quadratics in the code through the three codes.

The noise figures come from .noise over 1 Hz to 1 MHz at the tester's code, at the TIA output and at each output. The TIA's input current noise and each section's input voltage noise are each white + flicker/f + rise·f², fitted over 3 Hz to 400 kHz with no term below zero, and the model draws them from a fixed seed. The TIA feedback's xhigh_po bodies, silent in ngspice, would be added as 4kT/R; this design has none. The supply gains are each channel's differential output for 1 V on VDD at 10 kHz, the ripple row's frequency, and the model applies them at every frequency, so its supply path holds at 10 kHz only.

In the run of the table below, the model's -3 dB frequency of each channel lay within 0.73 % of the transistors' at codes 0, 31 and the tester's code at every corner, and within 0.05 % on the 20 kHz channel at the tester's code, where the trim budget gives it 0.2 % (rows model and model_trim_channel). Each channel's output noise from 1 Hz to 1 MHz on the model read 2.1 to 5.5 % below .noise on the transistors (row model_noise). The 100 kHz channel's largest error, at code 31, comes from the model's sampled hold rather than its figures.

Specification
-------------

Every row holds at the three corners: tt (1.8 V, 27 °C), slow (ss, 1.62 V, 0 °C, resistors and capacitors high) and fast (ff, 1.98 V, 85 °C, resistors and capacitors low). Rows with a supply and temperature range also run at 0 and 85 °C and at 1.62 and 1.98 V within each corner. The bias and the 3 kHz section are simulated from their extracted layouts, capacitance only. The opamp, the TIA feedback and the 20 kHz and 100 kHz sections are simulated from their schematics, with junction areas and estimated wire loads. The model and tester rows come from the model.

.. rows: generated by scripts/datasheet_rows.py, do not edit

Made from the run of .ci/run (make check) on a clean clone of commit aa44171 on 2026-12-22, which ended in SIGNOFF PASS.

.. list-table:: Worst figure of each row at each corner
   :header-rows: 1

   * - Row
     - What it holds
     - Limit
     - Unit
     - tt
     - slow
     - fast
   * - gain
     - passband transimpedance at 100 Hz, input current to each differential output (1 MOhm within 2 dB)
     - 118 to 122
     - dBOhm
     - 120.1
     - 120.8
     - 119.2
   * - trim
     - each section's -3 dB frequency, from the input current to its output, after trim at 27 C and 1.8 V, against its target, section-to-section mismatch included
     - -4 to 4
     - %
     - 2.729
     - 2.568
     - 1.849
   * - hold
     - each section's -3 dB frequency over 1.62 to 1.98 V and 0 to 85 C with the trim code held, against its trimmed value
     - -15 to 15
     - %
     - 1.624
     - -0.857
     - 2.556
   * - hold_stretch (stretch)
     - stretch: the same held within 8 %
     - -8 to 8
     - %
     - 1.624
     - -0.857
     - 2.556
   * - noise
     - input-referred current noise, 1 Hz to 100 kHz, 100 kHz section, from .noise
     - at most 0.5
     - nA
     - 0.1077
     - 0.0946
     - 0.1312
   * - noise_stretch (stretch)
     - stretch: the same at most 0.3 nA rms
     - at most 0.3
     - nA
     - 0.1077
     - 0.0946
     - 0.1312
   * - thd
     - THD at 1 kHz and 0.2 uApp input current, in every section
     - at most 3
     - %
     - 1.157
     - 1.163
     - 0.9587
   * - ripple
     - differential output ripple of the 20 kHz section for 50 mV peak supply ripple at 10 kHz, mismatch included
     - at most 0.5
     - mV
     - 0.01485
     - 0.03105
     - 0.007716
   * - idd
     - supply current, from a transient
     - at most 150
     - uA
     - 60.55
     - not specified
     - not specified
   * - main_tt
     - whole channel on transistors from power-up: 1 kHz transimpedance of each section
     - 118 to 122
     - dBOhm
     - 119.4
     - not specified
     - not specified
   * - main
     - whole channel on transistors from power-up: 1 kHz transimpedance of each section
     - 118 to 122
     - dBOhm
     - 119.4
     - 120.7
     - 118.7
   * - tia_stability
     - phase margin of the TIA loop with the sensor model at its input, over the specification's supply and temperature range
     - at least 45
     - deg
     - 50.73
     - 52.79
     - 48.07
   * - cmfb_stability
     - phase margin of each section's common-mode feedback loop, over the specification's supply and temperature range
     - at least 45
     - deg
     - 57.36
     - 61.77
     - 52.37
   * - startup
     - bias start-up, supply ramps of 1 us and 1 ms: from VDD at 95 % to the reference current within 5 % of its own settled value
     - at most 200
     - us
     - 35.17
     - 42.12
     - 31.99
   * - model
     - the model's -3 dB frequency of each section against the transistors at the same code
     - -5 to 5
     - %
     - -0.413
     - 0.466
     - -0.721
   * - tester
     - failures of the self-checking tester bench around the model
     - at most 0
     - count
     - 0
     - 0
     - 0
   * - startup_release
     - start-up branch let go once the core runs: kick node within 0.1 V of VSS at codes 0 and 31, over the specification's supply and temperature range
     - at most 0.1
     - V
     - 0.01707
     - 0.01364
     - 0.02004
   * - model_trim_channel
     - the model's -3 dB frequency of the 20 kHz channel against the transistors at the code the tester finds
     - -0.2 to 0.2
     - %
     - 0.05
     - -0.022
     - -0.018
   * - model_noise
     - each channel's output noise from 1 Hz to 1 MHz on the model against .noise on the transistors, at the code the tester finds
     - -10 to 10
     - %
     - -3.621
     - -3.265
     - -5.472

.. end of rows

Curves
------

.. figure:: response.png

   Transimpedance from IIN to each output at tt, slow and fast, at the codes the tester found (``make plots``, ac bench, bias and 3 kHz section extracted).

.. figure:: trim.png

   Each section's corner error after trim over 30 mismatch samples at each corner (``make mismatch`` and ``make trim-plot``, trim bench, bias and 3 kHz section extracted).

.. figure:: noise.png

   Input-referred current noise density of the 100 kHz channel at tt, slow and fast (``make noise-plot``, noise bench from .noise, bias and 3 kHz section extracted).

.. figure:: thd.png

   THD at 1 kHz against input amplitude in each section at tt, slow and fast, up to past 3 % (``make thd-sweep``, thd bench, bias and 3 kHz section extracted).

.. figure:: layout_bias.png

   sieve_bias, 93 × 225 µm.

.. figure:: layout_lowpass_3k.png

   sieve_lowpass_3k, 411 × 370 µm.

Records
-------

Runs too long for CI are make targets, and their results are kept in ``doc/``:

- ``make mismatch``: the trim over 30 mismatch samples at each corner (``mismatch.rst``).
- ``make crossings``: each block's shortest bench at the crossings of process, supply, temperature and passives (``crossings.rst``).
- ``make headroom``: every transistor's saturation margin at its trimmed code with the full input swing (``headroom.txt``).
- ``make records``: long fluctuation records through the model (``records.rst``).
- ``make tone``: the tester's tone level on transistors (``tone.txt``).
