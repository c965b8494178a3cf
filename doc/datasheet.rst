field-sieve datasheet
=====================

field-sieve is the analog readout channel of a gas-sensor chip for fluctuation-enhanced sensing, a SKY130 hard macro. A 1 MΩ transimpedance amplifier (TIA) holds the sensor at a 0.9 V reference and feeds four fully differential first-order gm-C low-pass sections at 500 Hz, 3 kHz, 20 kHz and 100 kHz. The chip's ADC and DSP read the variance of each output as a gas signature. A constant-gm bias makes every transconductance follow 1/R of one resistor string, so a single 5-bit code trims all four corners at production test, and the corners then hold over supply and temperature.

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
     - 1.8 V supply, shared with the chip's digital logic
   * - IIN
     - analog in
     - sensor current, held at VREF by the TIA
   * - VREF
     - analog in
     - 0.9 V reference, which drives gates only
   * - TRIM4 to TRIM0
     - digital in
     - static trim code at CMOS levels on VDD, where a higher code gives higher corners
   * - OUT500P/N, OUT3P/N, OUT20P/N, OUT100P/N
     - analog out
     - differential outputs of the 500 Hz, 3 kHz, 20 kHz and 100 kHz sections, with their common mode at VREF

Operating conditions
--------------------

The three corners are tt (27 °C, 1.8 V), slow (ss, 0 °C, 1.62 V, resistors and capacitors high) and fast (ff, 85 °C, 1.98 V, resistors and capacitors low). Unless a table says otherwise, each figure in this section comes from a single bench run of the whole macro at the code that the production trim found for that corner's draw, with the bias and the 3 kHz section simulated from their extracted layouts (capacitance only) and the opamp, the TIA feedback and the 500 Hz, 20 kHz and 100 kHz sections from their schematics. The runs are named in the last column and in each table's title, together with the corners they covered.

.. list-table:: Pin limits
   :header-rows: 1

   * - Pin
     - Quantity
     - Min
     - Max
     - Unit
     - Run
   * - VDD
     - supply voltage
     - 1.62
     - 1.98
     - V
     - every row of the specification, at both ends
   * - VDD
     - supply current
     -
     - 69.4
     - µA
     - idd bench, tt, slow and fast
   * - IIN
     - DC sensor current that keeps every corner within 1 % of its value with none
     - -20
     - 20
     - nA
     - dc_range bench (``make dc-range``), tt and slow
   * - IIN
     - sensor capacitance to VREF for 45 degrees of TIA phase margin, in addition to the IIN pad's 3.1 to 3.4 pF
     -
     - 13.3
     - pF
     - tia_loop bench with sensor_search=1 (``make tia-sensor-range``), tt, slow and fast
   * - VREF
     - voltage
     - 0.85
     - 0.95
     - V
     - pin_range bench (``make pin-range``), tt, slow and fast
   * - VREF
     - source resistance, with 10 nF to VSS at the pin
     -
     - 100
     - kΩ
     - pin_range bench, tt, slow and fast
   * - TRIM4 to TRIM0
     - low level
     - 0
     - 0.1
     - V
     - pin_range bench, tt, slow and fast
   * - TRIM4 to TRIM0
     - high level
     - VDD - 0.2
     - VDD
     - V
     - pin_range bench, tt, slow and fast
   * - TRIM4 to TRIM0
     - input capacitance, each pin
     -
     - 35.2
     - fF
     - pin_range bench, tt, slow and fast
   * - OUTxP, OUTxN
     - load capacitance to VSS, each output
     - 0.5
     - 0.5
     - pF
     - every bench
   * - OUTxP, OUTxN
     - differential signal at 1 kHz, at which THD is at most 1.4 %, at the three corners' own temperature and supply only. At 0 °C and 1.62 V the 3 kHz section exceeds 1.4 % at that swing.
     -
     - 0.2
     - Vpp
     - thd bench, tt, slow and fast
   * - OUTxP, OUTxN
     - common mode less VREF, for nominal parts. Mismatch samples lie outside ±10 mV.
     - -10
     - 10
     - mV
     - hold bench (row cm_offset), tt, slow and fast

IIN
~~~

A DC sensor current moves the TIA output by Rf times the current. The sections then work about a standing differential input of the same size, at which their transconductance is lower, and every corner falls. The shift grows about as the square of the current and is nearly the same in all four channels.

.. list-table:: Largest corner shift of the four channels with a DC sensor current, against the same part with none (dc_range bench, ``make dc-range``, recorded in ``doc/dc_range.txt``)
   :header-rows: 1

   * - Corner
     - -25 nA
     - -20 nA
     - 20 nA
     - 25 nA
   * - tt (code 19)
     - -1.33 %
     - -0.86 %
     - -0.80 %
     - -1.25 %
   * - slow (code 28)
     - -1.41 %
     - -0.91 %
     - -0.94 %
     - -1.44 %

The fast corner was not swept.

The sensor capacitance sets the TIA's noise gain at high frequency and with it the loop's phase margin. The largest capacitance for 45 degrees was found by a secant search on the loop gain at both ends of the code range, with the IIN pad estimate (pad, route and the kit's ESD diodes, 3.1 to 3.4 pF) and a 10 MΩ sensor, at 0 and 85 °C and 1.62 and 1.98 V within each corner. The TIA is loaded by all four sections, the bias is extracted and the other blocks are schematic. The specification's sensor is 10 pF.

.. list-table:: Largest sensor capacitance for 45 degrees, the pad's capacitance not included, worst of the four supply and temperature ends (tia_loop bench with sensor_search=1, ``make tia-sensor-range``)
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 31
   * - tt
     - 16.8 pF
     - 45.3 pF
   * - slow
     - 20.2 pF
     - 51.7 pF
   * - fast
     - 13.3 pF
     - 39.2 pF

Code 0 is the worse end in every corner, at 85 °C and 1.62 V.

The IIN pad's ESD diode to the supply side must return to the pad ring's own rail, not to the shared VDD. Through its junction capacitance it would turn supply ripple into input current, which Rf passes on as signal (about 1 mV at the 20 kHz outputs for 50 mV at 10 kHz with a 0.45 pF diode, ripple bench at tt).

VREF
~~~~

VREF drives the TIA's positive input, the negative input of every section and the reference of every common-mode loop. It draws no DC current. Every bench drives it from 0.9 V through 1 kΩ with 10 nF to VSS at the pin.

.. list-table:: VREF moved from 0.9 V after trim: largest corner shift of the four channels, and the output common mode less VREF that lies furthest from zero (pin_range bench, ``make pin-range``)
   :header-rows: 1

   * - Corner
     - -100 mV
     - -50 mV
     - 50 mV
     - 100 mV
     - Common mode, -50 to 50 mV
   * - tt (code 19)
     - -0.83 %
     - -0.38 %
     - 0.36 %
     - 0.70 %
     - 6.5 mV
   * - slow (code 28)
     - -1.08 %
     - -0.45 %
     - 0.38 %
     - 0.70 %
     - -7.7 mV
   * - fast (code 5)
     - -0.65 %
     - -0.31 %
     - 0.29 %
     - 0.57 %
     - 7.3 mV

The passband transimpedance moved by at most 0.01 dB over ±100 mV. The 0.85 to 0.95 V range in the pin limits keeps every corner within 1 % and the common mode of nominal parts within the cm_offset row's 10 mV. With 10 nF at the pin, a source resistance of 1, 10 and 100 kΩ gave the same input noise of the 100 kHz channel from 1 Hz to 100 kHz to four digits (0.1057, 0.0902 and 0.1350 nA at tt, slow and fast from .noise), since the capacitor shunts the source's noise.

TRIM4 to TRIM0
~~~~~~~~~~~~~~

Each TRIMk drives the gate of one nfet_01v8 switch (W = 8 µm, L = 0.5 µm) across its segment of the bias string, whose nodes sit near VSS. The pins draw no DC current and must be held static. A low level that rises towards the switch's threshold starts to bypass the segment, and a high level that falls short of VDD raises the switch's on-resistance. The levels in the pin limits keep every corner within 0.06 % of its value with the pins at the rails.

.. list-table:: Largest corner shift of the four channels with the trim levels pulled in from the rails, against rail levels at the same code (pin_range bench, ``make pin-range``)
   :header-rows: 1

   * - Corner
     - Code 0, low at 0.1 V
     - Code 0, low at 0.2 V
     - Code 0, low at 0.4 V
     - Code 31, high at VDD - 0.2 V
     - Code 31, high at VDD - 0.4 V
   * - tt
     - 0.001 %
     - 0.017 %
     - 3.28 %
     - -0.039 %
     - -0.103 %
   * - slow
     - 0.000 %
     - 0.003 %
     - 0.95 %
     - -0.051 %
     - -0.146 %
   * - fast
     - 0.021 %
     - 0.214 %
     - 14.4 %
     - -0.036 %
     - -0.091 %

Each pin's capacitance was read at 1 MHz from the current of its source. It is 13.0 to 13.3 fF with the switch off and 34.7 to 35.2 fF with it on, from the extracted bias layout. The route from the pin to the bias is not included.

After a step of the code, the bias current settles to within 1 % of its final value in the times below. The code_step bench steps every bit at once through 1 kΩ with 1 ns edges and loads the extracted bias with the schematic TIA and transconductors, whose outputs are held at mid-supply. Each section's outputs then settle with its own pole.

.. list-table:: Settling of the reference current after a code step (code_step bench)
   :header-rows: 1

   * - Corner
     - Code 0 to 31
     - Code 31 to 0
   * - tt
     - 62.7 µs
     - 98.6 µs
   * - slow
     - 65.6 µs
     - 98.5 µs
   * - fast
     - 57.7 µs
     - 96.3 µs

Outputs
~~~~~~~

Each output is a high-impedance gm-C node, so it must be loaded by capacitance only. Every bench loads each output with 0.5 pF to VSS, the next stage's input. A load other than 0.5 pF changes the node's total capacitance, which the table gives with the 0.5 pF included, and the section's corner moves in inverse proportion to it.

.. list-table:: Total capacitance of each output node at the trimmed code, as the model reads it from the output admittance (ac bench, ``make plots``)
   :header-rows: 1

   * - Corner
     - 500 Hz
     - 3 kHz
     - 20 kHz
     - 100 kHz
   * - tt (code 19)
     - 18.84 pF
     - 20.24 pF
     - 7.47 pF
     - 8.92 pF
   * - slow (code 28)
     - 20.93 pF
     - 22.46 pF
     - 8.30 pF
     - 9.88 pF
   * - fast (code 5)
     - 16.85 pF
     - 18.13 pF
     - 6.68 pF
     - 8.02 pF

The specification's THD row drives 0.2 µApp at 1 kHz into IIN, which gives about 0.2 Vpp differential at an output in its passband, so each output swings about 50 mV either side of its common mode. The 3 kHz section is the least linear at that level. The 500 Hz section passes the 1 kHz tone about 7 dB down.

.. list-table:: THD at 1 kHz and 0.2 µApp into IIN (thd bench)
   :header-rows: 1

   * - Corner
     - 500 Hz
     - 3 kHz
     - 20 kHz
     - 100 kHz
   * - tt (code 19)
     - 0.78 %
     - 1.27 %
     - 0.40 %
     - 0.29 %
   * - slow (code 28)
     - 0.87 %
     - 1.39 %
     - 0.47 %
     - 0.36 %
   * - fast (code 5)
     - 0.61 %
     - 0.93 %
     - 0.27 %
     - 0.18 %

The common-mode loop of each section holds its output common mode at VREF, so the common mode does not follow the signal.

.. list-table:: Output common mode less VREF of nominal parts (mismatch samples lie outside ±10 mV), the value furthest from zero at 27 °C and 1.8 V and at the four ends of 0 to 85 °C and 1.62 to 1.98 V (hold bench, row cm_offset)
   :header-rows: 1

   * - Corner
     - 500 Hz
     - 3 kHz
     - 20 kHz
     - 100 kHz
   * - tt (code 19)
     - 6.0 mV
     - 0.6 mV
     - 2.5 mV
     - 3.4 mV
   * - slow (code 28)
     - 4.3 mV
     - -4.9 mV
     - -3.8 mV
     - -7.5 mV
   * - fast (code 5)
     - 7.6 mV
     - 3.9 mV
     - 3.8 mV
     - 7.0 mV

Supply
~~~~~~

.. list-table:: Supply current at the trimmed code, averaged over 0.8 to 1 ms after a 10 µs supply ramp (idd bench)
   :header-rows: 1

   * - Corner
     - Supply current
   * - tt (code 19)
     - 62.6 µA
   * - slow (code 28)
     - 69.4 µA
   * - fast (code 5)
     - 60.0 µA

Operation
---------

The sensor current enters IIN, which the TIA holds at VREF. The TIA output is VREF less Rf times the input current. Rf is a string of nine units, each a res_xhigh_po in series with a res_high_po, about 1.07 MΩ at 27 °C with a temperature coefficient near -0.42e-3/K, and 0.194 pF of MIM capacitance lies across it. Each section takes the TIA output against VREF and gives a differential output with a passband gain of one, so every channel's passband transimpedance is Rf, about 120 dBΩ.

Each section is a fully differential first-order gm-C low-pass. The input transconductor (Gm1) drives two MIM capacitors to VSS, a load transconductor (Gm2) with crossed inputs sets the pole, and a common-mode feedback amplifier holds the output common mode at VREF. Each transconductor divides its output current in a PMOS output mirror (30:1, 5:1, 2:1 and 1:1 in the 500 Hz, 3 kHz, 20 kHz and 100 kHz sections), whose pole lies about twelve times above the section's corner and raises the corner by about a tenth. The 500 Hz section's division is series-parallel, of units of W = 1.2 µm and L = 20 µm, with cascoded sinks. Every input device is two halves of the bias core's W/L at its current, so the four sections track each other over process, temperature and code.

The bias is an NMOS beta multiplier with K = 4 and self-biased cascodes. Its resistor is a string of 55 identical units of about 15 kΩ, each a res_xhigh_po in series with a res_high_po, whose mix gives the string a temperature coefficient of about -0.45e-3/K. A start-up branch pulls the core's gate nodes until a sense device sees the core current, then lets go entirely. After a 1 µs supply ramp the reference current settles within 55 to 72 µs at the corners' own conditions, and the largest bias node, the 100 kHz transconductors' (about 245 pF of gate), comes within 2 mV of its final voltage 216 to 360 µs after the ramp at code 0 and 91 to 159 µs at code 31 (start-up bench with the TIA and the four sections as loads, tt, slow and fast, bias and 3 kHz section extracted, the rest schematic). The outputs settle after the bias. After a fast supply ramp the output common mode of the 3 kHz and 500 Hz sections is still settling when the bias has settled, so the outputs are not ready to read then. The start-up bench reads only the bias, and no run measures when the outputs are ready.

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

The other channels move with the 20 kHz channel in the same ratio, within the section-to-section mismatch.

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

The noise figures come from .noise over 1 Hz to 1 MHz at the tester's code, at the TIA output and at each output. The TIA's input current noise and each section's input voltage noise are each white + flicker/f + rise·f², fitted over 3 Hz to 400 kHz with no term below zero, and the model draws them from a fixed seed. The TIA feedback's xhigh_po bodies are silent in ngspice, so their 4kT/R is added to the TIA's white term. The supply gains are each channel's differential output for 1 V on VDD at 10 kHz, the ripple row's frequency, and the model applies them at every frequency, so its supply path holds at 10 kHz only.

In the run of the table below, the model's -3 dB frequency of each channel lay within 0.73 % of the transistors' at codes 0, 31 and the tester's code at every corner, and within 0.05 % on the 20 kHz channel at the tester's code, where the trim budget gives it 0.2 % (rows model and model_trim_channel). Each channel's output noise from 1 Hz to 1 MHz on the model read 2.1 to 5.5 % below .noise on the transistors (row model_noise). The 100 kHz channel's largest error, at code 31, comes from the model's sampled hold rather than its figures.

Specification
-------------

Every row holds at the three corners. Rows with a supply and temperature range also run at 0 and 85 °C and at 1.62 and 1.98 V within each corner. The bias and the 3 kHz section are simulated from their extracted layouts, capacitance only. The opamp, the TIA feedback and the other sections are simulated from their schematics, with junction areas and estimated wire loads. The model and tester rows come from the model. The run that made the table is named above it.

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

   Transimpedance from IIN to each output at tt, slow and fast, at the codes the tester found, with the gain row's window of 118 to 122 dBΩ and each section's target corner (``make plots``, ac bench, bias and 3 kHz section extracted, the other blocks schematic).

.. figure:: trim.png

   Each section's corner error after trim over 30 mismatch samples at each corner (``make mismatch`` and ``make trim-plot``, trim bench, bias and 3 kHz section extracted, the other blocks schematic).

.. figure:: noise.png

   Input-referred current noise density of the 100 kHz channel at tt, slow and fast (``make noise-plot``, noise bench from .noise, bias and 3 kHz section extracted, the other blocks schematic).

.. figure:: thd.png

   THD at 1 kHz against input amplitude in each section at tt, slow and fast, up to past 3 % (``make thd-sweep``, thd bench, bias and 3 kHz section extracted, the other blocks schematic).

.. figure:: layout_bias.png

   sieve_bias, 93 × 225 µm.

.. figure:: layout_lowpass_3k.png

   sieve_lowpass_3k, 411 × 370 µm.

Records
-------

Runs too long for CI are make targets. Their results are kept in ``doc/`` or printed:

- ``make mismatch``: the trim over 30 mismatch samples at each corner (``mismatch.rst``).
- ``make crossings``: each block's shortest bench at the crossings of process, supply, temperature and passives (``crossings.rst``).
- ``make headroom``: every transistor's saturation margin at its trimmed code with the full input swing (``headroom.txt``).
- ``make records``: long fluctuation records through the model (``records.rst``).
- ``make tone``: the tester's tone level on transistors (``tone.txt``).
- ``make dc-range``: each corner's shift with a DC sensor current at tt and slow (``dc_range.txt``).
- ``make pin-range``: VREF moved and its source raised, and the trim pins driven short of the rails, at tt, slow and fast (printed).
- ``make tia-sensor-range``: the largest sensor capacitance for 45 degrees at codes 0 and 31 (printed).
