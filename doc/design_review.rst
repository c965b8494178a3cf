Design review
=============

The architecture was reviewed before any circuit was drawn by readers who had only the specification and
the architecture. They worked concrete cases through it (headroom, range, stability and start-up at the worst corner,
the trim procedure step by step, the CPU time of the longest run) and reported only faults they could show
with numbers. The architecture was fixed after the review and no requirement was eased. The table keeps each
finding with the row, bench or test that covers it, and states what has run so far. The failing cases of
findings 1 to 11 are the readers' hand calculations on the architecture, not simulations. Every result in
the last column comes from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - 1
     - TIA with Cf 0.3 pF, an opamp of 16 MHz GBW and a second pole at 2 MHz, 10.5 pF at IIN: loop phase margin 33 degrees at typical and 30 at fast, 1.5 to 3 dB of peaking.
     - critical
     - Opamp GBW about 30 MHz at typical, second pole at or above 15 MHz, right-half-plane zero nulled, Cf kept at 0.3 pF.
     - Row tia_stability (tia_loop bench) at tt, slow and fast. Run on the schematic: 59.3 degrees at fast, 61.9 at tt and 64.1 at slow, in the run of make check on a clean clone.
   * - 2
     - The same peaking lifts the 100 kHz channel's -3 dB point, read from the input current, by +5.3 % (tt), +7.4 % (slow) and +3.4 % (fast), so the trim row fails before quantisation or mismatch.
     - critical
     - The fix of finding 1 leaves +0.5 to +0.8 %, absorbed by a 100 kHz capacitor about 0.7 % larger.
     - Row trim, 100 kHz channel, at tt, slow and fast. Run on the schematic: after trim with 8 samples the 100 kHz channel reads -0.62 to +2.03 % (tt), -2.15 to -0.27 % (slow) and -0.45 to +2.80 % (fast), in the run of make check on a clean clone.
   * - 3
     - The 0.5 pF ADC load sits on top of 20, 8 and 8 pF, so after the code centres the 20 kHz channel the 3 kHz channel lands 3.7 % high, up to 5 % with quantisation.
     - major
     - Each MIM is the target total less the load and the node's parasitics. The skew of the fixed part over MIM corners is budgeted.
     - Row trim, 3 kHz channel, and the ac bench's node_pf figures. Run on the schematic: 3 kHz channel -0.62 to +1.57 % after trim at tt with 8 samples; node totals at tt of 20.1, 7.5 and 8.4 pF per output, in the run of make check on a clean clone.
   * - 4
     - Blocks characterised in separate decks and replayed on the whole macro draw mismatch in another order, so a sample's common Gm shift is never trimmed and about one sample in ten fails the trim row.
     - critical
     - Characterise, search and replay in one ngspice process per corner and sample, keeping the draw across alterparam and reset, and print one device's threshold in each step.
     - Row trim with 8 samples at tt, slow and fast, and the probe_vth_v figure printed at every step. Run with 8 samples at each corner: every channel within -2.15 to +2.80 %, and the probe device's threshold stays the same to 2 uV through every step of a sample (0.432881 V in sample 1, 0.432865 V in sample 2 at tt).
   * - 5
     - A trim range of 0.76 to 1.36 of nominal leaves the fast corner 3.3 % high at code 0 and the slow corner short of its code.
     - major
     - Range 0.74 to 1.40 of nominal in 31 steps, later widened to 0.69 to 1.43 by finding 13.
     - Row trim at slow and fast, with the code printed as trim_code. With the widened range of finding 13 the 8 samples land on codes 17 to 20 (tt), 27 to 29 (slow) and 1 to 6 (fast).
   * - 6
     - A binary search that keeps the highest code below target errs by up to a whole step, 2.5 % at code 31 at slow, plus -0.25 % from the 1 kHz reference tone's own loss.
     - major
     - A final step keeps the nearer of the found code and the next one. The corner is read from the two tones with the reference tone's loss included.
     - The search in the trim and hold benches, with pytest cases for the pick in both orders and for the two-tone corner. The tester row waits for the SystemVerilog tester and stands in signoff/pending.
   * - 7
     - The model's error adds to the trim error but has no line in the budget. A forward-Euler update at 4 MHz moves the 100 kHz pole by 9 %.
     - major
     - Exact exponential update, node capacitance fitted from the loaded section's AC, model error budget 0.2 %.
     - Row model, which waits for the model and stands in signoff/pending. Not run.
   * - 8
     - With I*R = 75 mV the slow corner at 0 C leaves the input pairs 113 to 123 mV of overdrive and the 3 kHz section 2.2 to 2.8 % of THD.
     - major
     - I*R = 100 mV, nominal overdrive 200 mV, at least 150 mV at slow. THD budget 2 %.
     - Row thd at tt, slow and fast. Run on the schematic: at most 0.63 % (tt), 1.22 % (slow) and 0.23 % (fast), in the run of make check on a clean clone.
   * - 9
     - Current division with minimum-width fingers gives a section-to-section sigma of about 0.9 %, so the trim budget reaches 4.7 %.
     - major
     - Division fingers at least four times minimum area, or division in a large output mirror. The sections divide in a PMOS output mirror, because fingers of four times minimum area at gm/Id = 10 would put about 4 pF of gate on each 3 kHz output.
     - Row trim with 8 samples. Division is in the output mirror. Run with 8 samples at each corner: all channels within -2.15 to +2.80 %. The section-to-section sigma itself was measured only on 4 to 8 samples during design (0.20 % for 3 kHz and 0.61 % for 100 kHz against 20 kHz at tt), too few to show the 0.45 % budget either way.
   * - 10
     - Start-up measured against a fixed design value fails at slow and fast, a time measured from the ramp's start reads 900 us on the 1 ms ramp, and a dead bias passes as well as a good one.
     - major
     - Each ramp in its own run. settle_us runs from VDD at 95 % to I_ref within 5 % of its own settled value, and no value is printed when I_ref settles below a quarter of typical.
     - Row startup with both ramps at tt, slow and fast. Run on the schematic: at most 35.9 us (tt), 40.5 us (slow) and 32.2 us (fast), and with the kick devices removed the same deck printed no figure during design.
   * - 11
     - Each ngspice process pays the kit's library load, and the architecture's count left out faults rerunning rows, the drawn blocks' checks and Verilator builds: about 64 core-minutes, 35 minutes on 2 cores.
     - major
     - One ngspice process per trim, hold or model run, Gm fitted against code from a few codes, faults aimed at short benches. About 45 core-minutes.
     - CI wall time, recorded in the README. The run of make check on a clean clone took 309 s on 8 cores. Each trim run takes about 45 CPU seconds, over the 30 planned, because the whole macro's operating point needs gmin stepping. No run on 2 cores has been made.

Review of the built departures
------------------------------

The first cuts departed from the architecture in four places: division in a PMOS output mirror in place of input
fingers, a cascoded beta multiplier with its own output reference and start-up, an opamp compensated for
the TIA's noise gain only, and the measured trim range. One reader who had no part in the design worked
cases through the schematics and reported the faults below. The figures in each failing case come from
that reader's own runs of the project's benches and small decks on the schematic. Each row names the run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - 12
     - Trim at slow, 27 C, 1.8 V, two mismatch samples: both land on code 31 with the 100 kHz channel at -6.45 % and -6.12 %, while the 20 kHz channel reads -0.70 % and +0.03 %. Without mismatch the 100 kHz section alone swings from -2.9 % (slow) to +1.2 % (fast) against the 20 kHz one, beside a 0.5 % skew budget, and it moves twice as far as the others under mismatch.
     - critical
     - The 100 kHz OTA is built from the same output structure, unit devices and drain voltages as the divided OTAs, with a 1:1 mirror, and its capacitor is centred again.
     - The second cut of the sections. Row trim with 8 samples at slow: the 100 kHz channel reads -2.15 to -0.27 %, the 20 kHz one -0.86 to +1.25 %. Without mismatch the 100 kHz channel still sits -1.4 % (slow) and +0.8 % (fast) from the 20 kHz one, above the 0.5 % budget, and the TIA's Rf*Cf pole near 530 kHz is the suspected remainder (not yet shown).
   * - 13
     - gm*R falls as the code rises (0.888, 0.856 and 0.820 at codes 0, 16 and 31 at slow), so the gm span from code 0 to 31 is 1.736 against the string's 1.880. Slow lands on code 29 to 30 without mismatch and on 31 in both samples run, so a sample with a further 3 % of common shift has no code left.
     - major
     - The string's span is widened to about 0.70 to 1.45 of nominal (fixed part 29 units, unit 12 % longer), which keeps about three codes in hand at slow and at fast.
     - Row trim with 8 samples: codes 27 to 29 at slow and 1 to 6 at fast, so two codes remain at the top and one at the bottom in the worst samples.
   * - 14
     - Hold at slow, 0 C, 1.98 V, code 29 on an earlier section cut: the operating point converges with the TIA output at 3.03 V and the outputs at 0.02 V, the corners read 138, 143 and 78 Hz, and the bench reports a hold failure of -99 % as if it were a measurement. A search step of another sample read code 28 as 3413 Hz between 16944 Hz at code 24 and 19512 Hz at code 30, and the search accepted it.
     - major
     - The deck gives the TIA's virtual ground a nodeset of 0.9 V. The trim and hold benches refuse a passband outside 110 to 130 dBOhm and a search reading out of the code's order, both as tested measurement code, so a false operating point fails the run instead of passing as a figure.
     - pytest cases for an out-of-order reading at three codes and for implausible passbands. Row hold at slow and fast ran clean in the run of make check on a clean clone (-1.29 to +0.98 %).

The reader also checked and found to close: the TIA's phase margin with sensor capacitance of 10, 3, 1 and 0.3 pF (58.9 to 69.5 degrees at fast, 63.7 to 73.1 at slow), the loop bench's two-injection formula, start-up leakage (at most 0.0059 % of I_ref), power-up of the whole macro at slow, 0 C, 1.98 V, the bias outputs' ratio to I_ref over code, temperature and supply (1.999 to 2.008), the core devices' saturation margin, and the trim switches' on-resistance (about 2 % of one unit).
