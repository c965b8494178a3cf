Design failures
===============

Each entry is a failure met while the circuits and benches were built, with its cause and the fix that
closed it. Figures name the bench and corner that showed them, and say whether they came from the
schematic or from an extracted layout.

Opamp second stage starved its load mirror
------------------------------------------
With the second-stage PMOS at L = 0.5 um its source-gate voltage was only 0.38 V at the fast corner, which
put the first-stage load mirror in triode. Open-loop gain fell to 51 dB and the TIA loop gain to 50 dB.
The second stage was lengthened to L = 1 um, which raised the voltage to 0.55 V and the gain to 69 dB.

Opamp flicker noise from short mirror loads
-------------------------------------------
With the first-stage loads at L = 1 um the 1/f corner was 18.6 kHz and the thermal floor 32 nV/√Hz. The
loads' input-referred flicker falls as 1/L², so they were moved to L = 2 um and the input pair was widened
from W = 21 um to 30 um. The corner is now 5.5 to 8.7 kHz over the corners.

Opamp mirror pole with long loads
---------------------------------
At L = 3 um the first-stage mirror pole fell near 20 MHz and cost about 7 degrees at 5 MHz, so the loads
were set to L = 2 um as the balance between noise and phase.

Two-point linear AC sweep
-------------------------
ngspice returns a single point for ``ac lin 2 f1 f2``, so the trim search's two-tone step read past the end
of its vector. The step now sweeps a 1 kHz grid from 1 kHz to 20 kHz and takes its two ends, and checks
that they are the two tones.

Temperature set before a reset
------------------------------
``reset`` reloads the deck's own ``.temp``, so an ``option temp`` given before it is lost. The trim and hold
benches set the temperature after the reset that applies the xhigh_po coefficient.

Measurement window one step short
---------------------------------
The THD deck saved from exactly 1 ms for a 2 ms window, and the first saved point fell just after it, so
the measurement refused a record shorter than its window. The decks now start saving a little earlier.

Device density taken from a deck without the kit's settings
-----------------------------------------------------------
The first sizing of every gm/Id = 10 device assumed 36 to 40 uA per square for nfet_01v8_lvt. That
figure came from a deck run without the kit's ``ngbehavior=hsa`` setting, which changes how width is
read. Under the kit's settings the device carries about 3.6 uA per square at gm/Id = 10. The beta
multiplier sized from the wrong figure (W = 0.42 um, L = 76 um) solved with its non-diode PMOS in triode at
about 2.5 times the intended current. The core was resized from a measured gm/Id sweep (W = 0.75 um,
L = 19 um), and every receiver was sized from the same sweep.

Beta multiplier current against supply
--------------------------------------
The plain beta multiplier moved I_ref by 3.6 to 4.3 % over 1.62 to 1.98 V, because the drain voltages of
the K device and of the non-diode PMOS follow VDD and the loop amplifies that mismatch. Self-biased wide
cascodes, each with a diode copy in the other branch so both devices of a pair see the same drain
voltage, brought it to 0.2 to 0.25 %.

Start-up kick through a source follower
---------------------------------------
A kick device from the PMOS gate node to the NMOS gate node barely conducted at the slow corner (its gate
reached only 1.07 V against 0.53 V on its source) and settling took 62 us. The kick now pulls the PMOS
gate node to VSS through a regular-Vt device of L = 2 um, which leaks only picoamperes once off.

Output gates inside the core loop
---------------------------------
With about 30 pF of output-mirror gates on the core's own PMOS gate node, the kick overshot to five times
I_ref and recovered in 118 us. The output gates now hang on a diode of their own, fed by four copies of
the core current and kicked separately.

Trapezoidal integration in the start-up bench
---------------------------------------------
The current of the 0 V probe read 0.45 to 0.53 uA after every node had settled at 0.3675 uA, an artefact
of trapezoidal integration. The start-up bench uses Gear integration.

Output mirror mismatch
----------------------
Output units of W = 1 um, L = 20 um gave 0.6 % sigma between outputs, which adds straight to the
section-to-section trim error. Stacks of four W = 4 um, L = 20 um devices per unit brought it to 0.13 to
0.25 %. The short units used for IBOPA carry about 13 % more than the stacked units at the same W/L, so
that output is twelve short units and its ratio to the others still moves from 4.9 to 5.3 over the corners.

Section tails in triode at the slow corner
------------------------------------------
Long tail stacks at gm/Id of about 12 need about 0.2 V, but at ss with a high trim code the input pair
left them 0.13 to 0.16 V. Held at 85 C after trimming, the divided sections lost about 10 % of their
corner (hold bench at slow). The tails, bias diodes and sinks are now built from 50 nA units at gm/Id of
about 20, which need far less voltage, and the worst hold figure at slow became -1.2 %.

Output common mode sagging into a latch
---------------------------------------
The common-mode sources were smaller than the sinks less the mirror output, so the output common mode
fell, took the load OTA's tail into triode with it, and with 2.3 times nominal bias the 20 kHz outputs
latched at 0.28 V. The sources are now sized to that difference, so the CMFB can always lift the outputs.

Sections that did not track each other
--------------------------------------
The first input devices came in several widths unlike the bias core device, so the sections' Gm ratios
drifted 1 to 2 % over the corners, and the undivided 100 kHz OTA moved twice as far as the others under
mismatch. Every input device is now an exact copy of the bias core device at its current, the 100 kHz
OTA uses the same divided circuit with a 1:1 mirror, and each mirror's length scales with 1/√fc so the
mirror pole lifts every section's corner by the same 8.7 %.

3 kHz corner following the MIM corner
-------------------------------------
The 0.5 pF load is a smaller share of a 20 pF node than of an 8 pF one, so the 3 kHz channel skewed by
-0.44 % and +0.77 % at slow and fast. A 1 pF NMOS gate capacitor on each 3 kHz output evens the fixed
share, which brings the skew to within 0.3 %.

Common-mode loop pole in the 100 kHz section
--------------------------------------------
Large stacked common-mode sources put a pole on the CMC node near the loop's crossover, leaving 37
degrees of phase margin at fast. One W = 6.7 um, L = 8 um device replaces the stack.

False operating point of the whole macro
----------------------------------------
At slow, 0 C, 1.98 V and code 29 the operating point converged with the TIA output at 3.03 V and the
outputs at 0.02 V, and the hold bench reported corners of 78 to 143 Hz as if they were measurements. A
power-up transient at the same condition settles normally, so the circuit has one working point and the
solver found a false one. The decks now give the TIA's virtual ground a nodeset of 0.9 V, and the trim and
hold benches refuse a passband outside 110 to 130 dBOhm and a search reading out of the code's order.

Trim range short at the slow corner
-----------------------------------
gm*R falls from 0.89 to 0.82 as the code rises, so the 31 steps of the string gave only 1.74 of gm span
against 1.88 of resistance. The slow corner landed on code 30 of 31 and a mismatch sample on 31. The
string's unit was lengthened by 12 % and its fixed part cut from 35 to 29 units, which widens the range
to 0.69 to 1.43 of the nominal string.

Section tails out of saturation on hot trimmed parts
---------------------------------------------------
A slow part trimmed to code 28 and then run at 85 C and 1.62 V carried 1.86 times the nominal current in
every input device, because the bias holds gm while the mobility falls. The input pair's overdrive rose
to about 340 mV, the tail node fell to 95 mV and the top device of each two-device tail stack sat 11 mV
inside triode with the full input swing (headroom bench, schematic). The gm-setting devices were widened
1.4 times, from W = 0.75 to 1.05 um at the same L, so the bias runs at I*R of about 75 mV and a
nominal overdrive near 150 mV, and the tails and bias diodes became single devices with no stack node.
The worst tail then kept 117 mV beyond saturation there, and THD rose from 0.67 to 1.61 % at slow. The
single devices later cost matching (see below), so the tails and diodes are again two-device stacks, at
four times their first area. The lower overdrive leaves them room: every device keeps at least 55 mV at
slow and cold, 68 mV at slow and hot and 85 mV at fast and hot (make headroom, extracted bias and 3 kHz
section).

Bias core cascodes too strong to leave room below them
------------------------------------------------------
At the same condition the K devices kept only 19 mV of saturation margin and the core PMOS pair sat 6 mV
inside triode, because the self-biased cascodes at L = 4 um needed most of the voltage their gates
allowed. Shorter and wider cascodes (L = 1 um, W = 32 and 20 um) run deeper in weak inversion and leave
every core device at least 61 mV of margin at slow, fast and slow-hot (headroom bench, schematic).

100 kHz channel following the TIA's closed-loop response
--------------------------------------------------------
After trim the 100 kHz channel sat 1.5 % below the 20 kHz one at slow and 0.7 % above it at fast. A
probe of the TIA output showed its transimpedance 1.0 % down at 100 kHz at slow and 0.54 % up at fast,
since Rf*Cf and the loop's damping follow the resistor and capacitor corners. With Cf at 0.2 pF and the
opamp at about 60 MHz the closed loop reaches well past 1 MHz, and the 100 kHz channel's skew against
the 20 kHz one is now -0.35 to +0.15 % over the three corners (trim bench, no mismatch, schematic).

Linear string and the asymmetric process spread
-----------------------------------------------
The string needed at fast is 1.84 times the one needed at slow, so a string whose steps are equal in
ohms cannot put typical parts in the middle of the code range and keep the step at slow fine at the same
time. With typical parts on code 15.5 the step at slow would be 4.1 % of the string, and a uniform
quantisation error of that size alone leaves mean plus three sigma at 3.6 % of the 4 % row. The string
is now 55 units of 15 kOhm with 24 fixed. Over 30 draws a corner, fast parts land on codes 3 to 6, typical
on 18 to 20 and slow on 27 to 29, with a step of about 3.6 % at slow (make mismatch, extracted bias and
3 kHz section).

Input pairs in halves against whole core devices
------------------------------------------------
The 3 kHz layout splits each input device into two halves of W = 0.525 um for its common-centroid
pairs. At the same current the halves gave 1.9 % less gm than one W = 1.05 um device (AC of the
extracted section against its schematic at tt and code 16), and the drawn section's corner fell with it
while the bias core kept whole devices. The mid-code corner of the schematic moved by -1.8 % at tt and
-3.7 % at slow when the inputs were split (trim bench, no mismatch, schematic). Every input device in the
schematics is now two halves, and the bias core devices are stacks of the same W/L, so the sections
track the core again.

Drawn wiring on the 3 kHz outputs
---------------------------------
The extracted 3 kHz section carries about 0.43 pF of wiring on each output against the 50 fF estimate,
mostly its met1 output tracks, and its corner fell 1.4 % against the 20 kHz channel after trim (trim
bench, extracted). The MIM units went from 33.87 to 33.61 um a side, which brought the skew to +0.2 % at
typical. The stacked tails later lengthened the output tracks to about 0.5 pF, and the units are now
33.53 um.

Matching from single-device tails and small core devices
--------------------------------------------------------
Over 30 draws a corner the 100 kHz channel's mean plus or minus three sigma after trim reached -4.36 %
at slow and +4.73 % at fast, and fast draws landed on codes 0 to 8 (trim bench with mismatch, schematic).
The section-to-section sigma came mostly from the output mirrors and the single-device diodes and tails,
and the draw's common shift from the bias reference device and the core PMOS pair. The diodes, tails,
reference, K and output-copy devices and the core PMOS pair now have four times their area at the same
W/L, and every channel's mean plus or minus three sigma lies within -3.18 to +2.71 % (make mismatch,
extracted bias and 3 kHz section).

Operating points lost to an undamped Newton step
------------------------------------------------
Above roughly 13 V across one unit the kit's res_xhigh_po body expression turns negative. An undamped
Newton step put kilovolts across a body, the squared term overflowed, and ngspice printed an error
before it recovered. The same cause left one draw with the TIA feedback string at -21 kV and another
with the bias PMOS gate below VSS. Every operating point now starts from gmin stepping with node damping
(``noopiter nodedamping``), Rf is high_po alone, and the ngspice log is written line by line and closed
on error, so a failing bench leaves its whole log.

Common-mode loop read from the reference alone
----------------------------------------------
Once the 3 kHz section was drawn, its loop could no longer be broken at CMC, so the loop gain was first
taken as T/(1 - T) from the output common mode's response to the cmfb reference. That assumes the
reference and the sensed outputs reach CMC alike, and at slow, 0 C and code 0 it read 27 degrees for
the 100 kHz section where a broken loop read 71.5. The bench now makes two closed-loop runs, one driving
the reference and one pushing a common-mode current into the outputs, and probes the cmfb node in both,
which gives the forward path and the cmfb's own gain separately. It reads within 0.1 degree of the broken
loop for the 3 kHz section.

K stacks short of the headroom rule at slow and cold
----------------------------------------------------
With the reference and K devices drawn as two-device stacks for matching, the drain-end device of each K
stack kept 42 mV beyond saturation at slow, 0 C, 1.62 V and code 28 (make headroom, extracted), against
the 50 mV that the headroom rule asks, because the K stacks stand on I*R above VSS and the reference stacks
do not. A cascode twice as wide on both branches, or one at L = 0.5 um, moved it by only 4 mV on the
schematic, since the cascodes already run in weak inversion. Widening only the K branch's cascode, from
W = 32 to 48 um, lifts the K drains and brings every device to at least 55 mV there.

Start-up branch held on by the supply
-------------------------------------
At fast process, 0 C and 1.98 V the grounded-gate pull-up of the start-up branch carried about 248 nA,
more than the sense device could sink at low codes, so the kick devices kept pulling the core and I_ref
followed the supply instead of the string (113 nA at codes 0 to 12 against 74 to 102 nA). The settling row
passed, since it compares I_ref with its own final value. The sense device is now eight times the
reference's W/L and the kick node sits within 20 mV of VSS at every corner and condition (startup bench,
extracted bias), which a row of the project's own now holds.

A single pole per section in the model
--------------------------------------
A first model took each section as Gm/(2 pi C) from its output admittance at 10 Hz and 1 MHz. It read
every corner 8 to 10 % below the transistors at tt (3 and 20 kHz channels) and 1 to 4 % below for the
100 kHz channel, because the transconductors' output mirrors put a pole about twelve times above each
corner, which raises the corner by about a tenth, and the TIA's own response is second order and changes
with the code. Each section is now a pole pair with the mirror pole fitted from one admittance point above
its corner, and the TIA a pole pair fitted at 316 kHz. The model then reads within 0.5 % at tt at codes 0,
16 and 31 (model bench, bias and 3 kHz section extracted).

Correlated noise from the seeded $random
----------------------------------------
The model's noise first came from Box-Muller on consecutive draws of the seeded $random. Over 4 million
draws its mean was -0.019, its variance 0.989 and its density below 1 kHz at 4 MHz only 0.62 of its mean,
so the model's noise did not match the density that it reports. A Lorentzian source made the same way
gave record variances 8 % low. Both now draw from SplitMix64, and the records meet their predictions.

A tester bench that read the last part's result
-----------------------------------------------
The tester's self-checking bench first raised start and waited for done, which was still high from the
previous part, so it read the old code for every part after the first and reported 29 failures of 32.
It now waits for busy before it waits for done.

Noise draws that did not move on
--------------------------------
The model's noise sources first drew their normals through a package task with the generator state as an
inout argument. Under Verilator 5.046 the state was not written back in the noise source module unless a
bench referred to it from outside, so every sample drew the same numbers: a white source came out as a
constant and the output noise at tt read 3.6e-6 V² against the 4.5e-9 V² its density gives. The generator
is now a pure function of the state, which the module moves on itself; the measured and predicted noise
variances then agree within 0.4 % over 0.5 s of model time at tt.

A failed part stopped the bench
-------------------------------
When the tester first failed a part out of the code range, it stopped with an error and the bench gave no
figure. The planted 20 kHz capacitor slip then stopped the trim bench at the fast corner instead of
failing the trim row. The task now keeps the code it found on the pins with its fault flag, the benches
print the flag and judge the part at that code, and the slip fails the trim row at every corner.

Division mirror too dense for the input pair
--------------------------------------------
The first 500 Hz division used units of W = 0.5 um, L = 20 um, six diode stacks of six against an
output stack of 30, at about twice the 20 kHz mirror's current density. At slow, 0 C, 1.62 V and
code 29 its gate-source voltage left the input devices up to 71 mV inside triode, and at code 31 the
section fell 2.4 % against the 20 kHz one (schematic). Units of W = 1.2 um in five diode stacks of
four against an output stack of 24 run below the 20 kHz mirror's density, and every device of the
section keeps at least 107 mV of margin there (schematic).

Long division stacks set the mirror pole
----------------------------------------
The 30 to 1 mirror's long output stack is a distributed channel whose delay, not its diode's gm,
sets the mirror pole. With W = 1 um units the pole fell to 8.5 times the corner at typical and the
500 Hz section read 1.0 % higher against the 20 kHz one at fast than at typical. A 24-unit output
stack of W = 1.2 um puts the pole at 12.5 times the corner, as the 20 kHz section has it, and the
ratio of the two corners stays within 0.9970 to 1.0033 at the trimmed codes of all three corners
(schematic).

Current sources sized in other units than their reference
---------------------------------------------------------
Sinks of W = 4 um units mirrored from the W = 10 um bias diode carried 15 to 17 % less than their
W/L share, and common-mode sources of W = 0.6 or 1.12 um units against the 4.48 um cmfb diode were
11 to 30 % off, varying over the corners (single-mirror decks). In the 500 Hz section every ratio is
built from the unit of its own reference, and the output common mode sits within +0.2 to +5.2 mV of
the reference at every corner and condition run (schematic).

Sink output conductance against 100/Gm
--------------------------------------
A three-unit NMOS sink at about 24 nA showed 1.2 nS, four times the 0.33 nS the whole 500 Hz node
may have. Each sink now stands under a weak-inversion cascode whose gate comes from a two-diode
stack fed by copies of the mirror diodes, a current set by the tail and not by the common-mode
loop, so the loop cannot latch with the sinks off. The node reads 4.46 GOhm at fast and 85 C against
3.09 GOhm (schematic).

A start-up bench too heavy with the real loads
----------------------------------------------
The start-up bench first loaded the bias with the four whole sections and the TIA, and then with the
transconductors and CMFBs alone, outputs held at mid-supply. On the schematic a run of four ramps took 2
to 4 minutes at tt, but in a whole signoff run, with the bias and the 3 kHz section extracted, the runs
at 27 C had not finished after more than 40 minutes, and the bench went back to receiver diodes.

The time went into Newton iterations while the 1 ms ramp was still low, not into the sections' slow
nodes. At ngspice's default vntol of 1 uV each time point took about 23 iterations, and the first 100 us
of that ramp ran for more than 8 minutes (tt, 27 C). The extracted 3 kHz section was the worst, through
its wiring capacitance from VDD to the mirror gates (about 0.26 pF each). Without its coupling
capacitors, or with the schematic section, the first 5 us took 2 to 7 iterations a point against 25. At
fast and 85 C every section added iterations at low supply, even at 100 uV. The bench now uses KLU and a
vntol of 1 mV, and loads the bias with the TIA and the four sections as field_sieve wires them. The
settled I_ref and kick node read the same to seven digits at 1 uV, 100 uV and 1 mV (tt, code 0), and
settle_us moved by at most 3.4 us between 100 uV and 1 mV over the three corners and the four supply and
temperature ends. A run at reltol 1e-4 with 0.2 us steps put the tt, code 0, 1 us figure at 51.2 us
against the bench's 54.8 us, so the bench reads a few microseconds long. A run of four ramps now takes
89 to 114 CPU seconds at tt and slow and 87 to 146 at fast, on a machine shared with other runs (bias
and 3 kHz section extracted).

Output common mode above the reference
--------------------------------------
The CMFB diode was a 4.48 um stack and the common-mode sources were 1.0, 2.24 and 6.7 um wide, in
other width bins of the pfet_01v8_lvt model. Their current ratio to the diode read 16 to 46 % above
W/L over process, code and temperature. The sources carry only the sinks' current less the mirror
output, and the CMFB's gain is about one, so the error came out as offset: the sensing pairs ran at
46 against 29 nA a half and the outputs sat 20 to 58 mV above VREF at tt. The CMFB diode is now one
W = 4.48 um, L = 8 um device, every common-mode source is in the same width bin at L = 8 um per
device, and the 3 kHz sinks are at the diode unit's length. Over tt, slow and fast and the four
supply and temperature ends, at the tester's code, the hold bench read every output's common mode
within -7.5 to +7.0 mV of VREF (bias and 3 kHz section extracted, the rest schematic).

Dummy metal too close to its gate strap
---------------------------------------
The first dummies of the redrawn 3 kHz section joined every diffusion with one met1 plate. At
W = 10 um that plate is wider than 3 um and needs 0.28 um to other metal, but it sat about 0.2 um from
its own gate strap (KLayout m1.3ab, Magic met1.3b). Each dummy diffusion now has its own contact
strip tied down to the row's rail.

Capacitor sheet left floating
-----------------------------
After the line bank moved beside the capacitors, the met3 sheet that forms every bottom plate had no
path to VSS, and LVS found an extra net carrying two bottom plates. A met3 tie from the sheet to the
bank's outer VSS line closes it.

TIA margin with the IIN pad
---------------------------
A pad estimate at IIN (the kit's ESD diodes of 20 um square to VSS and to the pad ring, 2.3 pF of pad and
route, 3.1 to 3.4 pF in all) took the TIA's worst phase margin from 48.2 to about 44.5 degrees at fast,
0 C, 1.62 V and code 0 (tia_loop, bias and 3 kHz section extracted). The loop crosses over just above
the Rf*Cf zero, so the margin follows the crossover's distance from that zero. The Miller capacitor went
from 0.25 to 0.18 pF, which lifts the crossover by about a fifth, and Cf from 0.2 to 0.194 pF, which keeps
Rf*Cf with the larger Rf. The worst margin is now 48.4 degrees (fast, 85 C, 1.62 V, code 0).

Upper ESD diode on the shared supply
------------------------------------
An ESD diode from IIN to VDD carries supply ripple into IIN through its junction capacitance, and Rf
turns that current into signal. With the bench's upper diode (about 0.45 pF) on VDD, 50 mV at 10 kHz
gave 1.01 to 1.03 mV at the 20 kHz outputs at tt, twice the ripple row's limit (ripple bench, bias and
3 kHz section extracted). The bench's upper diode returns to the pad ring's own rail, and the IIN pad
must be built so.

Rf back to res_xhigh_po
-----------------------
Rf is res_xhigh_po again, as nine units each in series with a high_po share, at about -0.42e-3/K
(-0.50e-3 at slow, -0.35e-3 at fast). The composite spreads with the xhigh_po sheet corners (+15 % and
-15 %) where high_po alone spread about 9 %, so the gain's spread from slow to fast grew by about 0.9 dB.
Rf was re-centred from 1.027 to 1.073 MOhm at 27 C, which leaves the gain row's highest value
(121.49 dBOhm at slow) and the main row's lowest (118.52 dBOhm at fast) about 0.5 dB inside their limits
(ac and chain benches, bias and 3 kHz section extracted).

Wire estimates on the 20 kHz and 100 kHz nodes
----------------------------------------------
The drawn 3 kHz section's wiring, scaled to each section's extent, and a route to each modulator put
0.92 pF on every 20 kHz output and 1.42 to 1.53 pF on every 100 kHz output in place of 50 fF. At the
plan's 8 pF nodes that is about 20 % and 27 % non-MIM against 11 % (the ac bench's node capacitance at tt
with the added wiring). Four sizings were tried. Three, on a deck of each section alone on ideal bias
currents at tt (schematic, not kept), missed: a 1:1 mirror in the 20 kHz section with twice the MIM stayed
above 11 %; two input devices a side and a 1:4 mirror in the 100 kHz section reached 10.6 % but raised the
corner's sigma over 40 draws from 0.44 to 0.76 %; a 1:3 mirror with nine MIM units a side left 11.2 %. The
fourth grew both nodes threefold (20 kHz mirror 2 to 3, 100 kHz mirror 1 to 3 with cascoded sinks, nine
MIM units a side), read 10.4 and 10.8 % non-MIM and passed the trim row at every corner (-2.60 to +2.50 %,
8 samples, trim bench). Review then showed a latched state of the 100 kHz section with both outputs near
0.33 V, about 1 mm2 of area, a wider 100 kHz mismatch and a 100 kHz bias node that settles in 561 us
(design_review.rst rows 53 to 58). That sizing was withdrawn. The sections keep their 8 pF nodes and 50 fF
estimates, and the item stays open with the fourth sizing as its best figure.
