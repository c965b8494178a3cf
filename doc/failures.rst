Design failures
===============

Each entry is a failure met while the circuits and benches were built, with its cause and the fix that
closed it. Figures name the bench and corner that showed them, all on the schematic.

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
