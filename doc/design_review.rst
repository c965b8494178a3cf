Design review
=============

The architecture was reviewed before any circuit was drawn by readers who had only the specification and
the architecture. They worked concrete cases through it (headroom, range, stability and start-up at the worst corner,
the trim procedure step by step, the CPU time of the longest run) and reported only faults they could show
with numbers. The architecture was fixed after the review and no requirement was eased. The table keeps each
finding with the row, bench or test that covers it, and states what has run so far. The failing cases of
findings 1 to 11 are the readers' hand calculations on the architecture, not simulations. Every result in
the last column comes from the schematic and reports the runs of the first cut, before the revisions further down.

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

Review of trimmed parts
-----------------------

The first cut was judged at code 16, which no slow or fast part ships with. Runs of the project's own benches
at the codes that the production search finds, with more mismatch samples than CI uses and at crossings
of the specification's ranges, gave the findings below. Each failing case is a run on the schematic of the
first cut. The last column names the run on the present design that covers it, and says whether its
figures come from the schematic or from the extracted layouts of the two drawn blocks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - 15
     - Trim population: 16 more samples a corner put the 100 kHz channel at mean -1.79 %, sigma 0.64 % at slow, worst -3.51 %. Over 24 samples its mean plus or minus three sigma reached -3.75 % at slow and +3.65 % at fast, and it sat -1.5 % (slow) and +0.7 % (fast) from the 20 kHz channel.
     - critical
     - The TIA's closed-loop droop at slow and lift at fast were the cause. Cf went to 0.2 pF with the opamp at about 60 MHz, and a small gate capacitor on each 100 kHz output cancels the residual. The gm-setting devices, the bias core PMOS pair and the section diodes and tails got four times their area.
     - make mismatch, 30 samples at each corner (seed 5), extracted bias and 3 kHz section: see the table in the mismatch record. Row trim with 8 samples in CI.
   * - 16
     - Trim range exhausted: a fast sample landed on code 0 and a slow one on code 30, and typical parts landed on 16 to 21.
     - major
     - The string is 55 units of 15 kOhm with 24 fixed. The population's common shift was halved by the larger core devices. A string whose steps are equal in ohms cannot put typical parts on code 15.5 and keep a step under 3.8 % at slow, so typical parts land near 18.
     - make mismatch: codes by corner in the mismatch record.
   * - 17
     - Fragile operating point: one typical draw stopped the trim bench at code 22 with an overflow in a res_xhigh_po body expression, and its log was empty.
     - major
     - Every operating point starts from gmin stepping with node damping, so no Newton step puts kilovolts across a body. Rf is high_po alone. The ngspice log is line-buffered and closed on error.
     - make mismatch, 90 draws with none failed; every bench of the run of make check on a clean clone.
   * - 18
     - Main and gain rows: at fast, 85 C, 1.62 V and code 1 the 3 kHz channel's 1 kHz transimpedance read 118.08 dBOhm, and the gain spanned 118.59 to 121.11 dBOhm, off the middle of the window.
     - major
     - Rf is high_po alone, centred between the gain at fast process with passives high and at slow process with passives low (finding 29 moved it to 1.027 MOhm).
     - Rows gain, main_tt and main at the trimmed codes in the run of make check; make crossings for the passive crossings.
   * - 19
     - Code ends: with code 1 the TIA's phase margin at fast fell to 53.5 degrees, and the loop and start-up rows saw only code 16.
     - major
     - tia_loop, cmfb_loop and startup run at codes 0 and 31, and the stability rows at 0 and 85 C and 1.62 and 1.98 V.
     - Rows tia_stability, cmfb_stability and startup in the run of make check, and make crossings.
   * - 20
     - OTA tails out of headroom when hot: slow process trimmed to code 30, 85 C, 1.62 V left each tail 26 mV short of saturation with the full swing, the bias core PMOS pair 23 mV into triode, the common-mode loops at 15 to 19 dB of DC gain, and the 100 kHz common-mode loop at 35.9 degrees at fast, 85 C, 1.98 V and code 31.
     - critical
     - Overdrive lowered to about 150 mV by widening every gm-setting device, which leaves the stacked tails room, and shorter and wider core cascodes, the K branch's wider than its diode copy.
     - make headroom at slow and cold, slow and hot, fast and hot on the extracted blocks: the headroom record. Row cmfb_stability in the run of make check.
   * - 21
     - The production tester's tone level is undefined. A full-scale tone compresses the 20 kHz channel's reading by about 1.8 % and trims a part one or two steps high.
     - major
     - The tester's tones are at most 0.03 uApp. Not built yet: the rule stands in the tester's row of the open items.
     - Not run. The tester and its transient check wait for the SystemVerilog model.
   * - 22
     - Most rows were judged at mid code, but slow and fast parts ship near codes 29 and 3, where overdrive and current are far from mid code.
     - major
     - Every row at a process corner runs at the code the search finds in its own ngspice process.
     - Every bench of the run of make check prints trim_code.
   * - 23
     - The TIA's shift of the 100 kHz corner was budgeted for untrimmed GBW, so the trim budget exceeded 4 % at slow.
     - major
     - As finding 15: a faster closed loop and a fixed gate share on the 100 kHz outputs.
     - make mismatch; trim bench at tt, slow and fast without mismatch.

Findings 21 to 23 came from a second reading of the plan, without simulation.

Review of the revision
----------------------

The fixes of findings 15 to 20 changed the architecture, so one reader who had no part in them worked cases
through the revised schematics with the project's benches and small decks of its own. Its failing cases
are its own runs on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - 24
     - Three res_xhigh_po segments of Rf allowed a second DC solution with the bodies negative at kilovolts. Slow draw 1, the draw CI uses, landed there at its first operating point (IIN at -18.4 kV), so trim and ripple went unmeasured.
     - critical
     - Rf is high_po alone, and the operating points use damped gmin stepping.
     - Rows trim and ripple with their samples in the run of make check; make mismatch with no failed draw.
   * - 25
     - Section-to-section mismatch about 2.5 times its budget: over 30 draws the 100 kHz channel's mean plus or minus three sigma reached -4.36 % (slow) and +4.73 % (fast). The 100 kHz mirror devices, the 20 kHz division fingers and the single-device diodes and tails gave most of it.
     - major
     - Diodes and tails back to stacks at four times the area. The mirrors keep their size, since their pole sets the corner and more area at the same current would lower it.
     - make mismatch: the mean plus or minus three sigma of every channel in the mismatch record.
   * - 26
     - Fast parts ran out of codes: 30 fast draws landed on codes 0 to 8, because a draw's common shift had a sigma of 2.6 to 3.2 %, mostly from the bias reference device and the core PMOS pair.
     - major
     - The reference, K and output-copy devices became stacks of the input half's W/L at four times its area, the core PMOS pair stacks at four times its area, and the string's fixed part grew to 24 units.
     - make mismatch: codes by corner in the mismatch record.
   * - 27
     - The common-mode loop bench ran at code 16 only, where fast, 85 C, 1.98 V gives 59.3 degrees against 53.3 at code 31.
     - minor
     - The bench runs at codes 0 and 31, with the loop gain taken from two closed-loop runs and the cmfb node probed, which also holds for the drawn 3 kHz section.
     - Row cmfb_stability in the run of make check; the 3 kHz configuration's own row on the extracted section.

The reader also checked and found to close: headroom at the trimmed codes, the TIA's phase margin with 2 pF
more at IIN, start-up at codes 0 and 31, noise, THD, ripple, hold, supply current, the gain and main rows,
and the CPU time of the whole table.

Review of the matching changes
------------------------------

The fixes of findings 24 to 27 changed the bias core, the section tails, Rf, the string and the 100 kHz
node, so a second reader who had no part in them worked cases through the result with the project's
benches and its own decks on the schematic bias.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - 28
     - The start-up branch stayed on at fast process, 0 C, 1.98 V and codes 0 to 12: the grounded-gate pull-up grows with supply (248 nA at 1.98 V) and the sense device, sinking about twice I_ref, could not overcome it. I_ref was held near 113 nA whatever the code (+10 to +57 %), hold at fast moved the 3 kHz corner +5.8 % between 1.62 and 1.98 V at 0 C, and the settling row still passed.
     - major
     - The sense device is eight times the reference's W/L (W = 4.2, L = 9.5 um). A row of the project's own, startup_release, holds the kick node within 0.1 V of VSS once the core runs, at codes 0 and 31, 0 and 85 C and 1.62 and 1.98 V.
     - Row startup_release in the run of make check on a clean clone; startup bench with the extracted bias at fast, 0 C, 1.98 V: kick node at most 20 mV.
   * - 29
     - The gain window was 0.15 dB off centre over the passive crossings: four mismatch samples at fast transistors with passives high read up to 121.97 dBOhm, and mean plus three sigma reached 122.09 dBOhm.
     - minor
     - Rf lowered to 1.027 MOhm.
     - make crossings: the gain at both passive crossings in the crossings record.
   * - 30
     - The trim bench probed the first nfet of the extracted bias, a cascode finger whose threshold moves with the code, so the printed threshold no longer showed that a sample keeps its draw.
     - minor
     - The probe is a device on vn with its source at VSS, whose bias the code does not move.
     - Row trim in the run of make check: probe_vth_v with the trimmed corners of every sample.

The reader also checked and found to close: start-up settling at codes 0 and 31 over the crossings, I_ref
against supply where the start-up lets go (0.3 to 0.6 %), the saturation margin of every stack over process,
passives, code, temperature and supply (at least 50.8 mV), the 100 kHz gate capacitor's voltage, temperature
and process dependence, trim at the passive crossings, and THD at the lowest overdrive.

The model, the tester task and the production trim that runs them in every bench were reviewed the same
way by a reader who had no part in them, with the specification, the architecture and the new files. The
reader ran the benches on a copy of the project, measured all 32 codes on the transistors at 27 °C and
1.8 V at each corner, and ran the model and tester binaries on edited characterisations.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - 31
     - The model's noise was white at its 1 kHz density. At tt and code 19 it gave the 100 kHz channel 135.7 uV rms against 208.3 uV from .noise on the transistors, 0.42 of the variance the records exist to predict, since the input-referred density is 2.22 pA/sqrt(Hz) at 10 Hz and 1.85 at 1 MHz against 0.353 at 1 kHz. The noise row passed, so nothing caught it.
     - major
     - The TIA's input current noise and each section's input voltage noise are white + flicker/f + rise f^2, fitted by least squares with no term below zero over 3 Hz to 400 kHz of .noise, and generated as held white noise, twelve first-order processes half a decade apart, and a difference of held white noise. A row of the project's own, model_noise, holds each channel's output noise from 1 Hz to 1 MHz on the model within 10 % of .noise on the transistors at the tester's code.
     - Row model_noise in the run of make check; model bench at tt, slow and fast: -5.5 to -2.1 %.
   * - 32
     - The supply gain is one figure per channel taken at 10 kHz and applied at every frequency. On the transistors at tt the 3 kHz channel's gain is 1.0e-4 at 100 Hz against 1.1e-3 in the model, and the 100 kHz channel's is 6.4e-3 at 100 kHz and 0.061 at 1 MHz against 2.4e-4.
     - minor
     - None. The model's supply path serves the ripple row's 10 kHz, where it is exact; no record or row drives the model's supply input at other frequencies. The datasheet says so.
     - Model bench: supply gains written at 10 kHz. Not run at other frequencies.
   * - 33
     - A characterisation with a negative second-order term, or a 20 kHz channel that reads nothing, left the model silent; every tone ratio was NaN, the task kept no bit, reported code 0 with no fault, and the production trim accepted it.
     - minor
     - The model refuses a characterisation whose fit leaves any code without a stable pole pair. The task fails a part whose ratio is not a single pole's (NaN included).
     - tests/test_characterise.py (a stand-in with no mirror pole and one at a false operating point both stop the trim); tester bench.
   * - 34
     - The task did not flag a part that the code range cannot reach: a slow part with Gm x 0.85 got code 31 at -7.0 % and a fast part with Gm x 1.15 code 0 at +9.5 %, both reported done.
     - minor
     - The task fails a part whose code still leaves its 20 kHz corner more than 3 % off the target, past half the largest step. The tester bench draws parts up to 7 % beyond either end and expects those out of reach to be failed.
     - Row tester: 7 of 96 parts out of reach, each failed by the task; tests/test_characterise.py (a stand-in with its 20 kHz capacitance doubled stops the trim).
   * - 35
     - A model error of a few percent on the 20 kHz channel passes the model row (5 %) and the tester row: with the 20 kHz capacitance 2.5 % short in the tt characterisation the tester picked code 17 instead of 19 and the nominal part trimmed to -3.7 % on the transistors. The trim budget gives the model 0.2 %.
     - minor
     - A row of the project's own, model_trim_channel, holds the 20 kHz channel's model error at the tester's code within 0.2 %.
     - Row model_trim_channel in the run of make check; model bench at tt, slow and fast: -0.022 to +0.050 %.
   * - 36
     - The benches' check that the model binaries are current looked at every SystemVerilog file, so an edit to an unrelated bench stopped them, while nothing checked the tester binary that the production trim runs.
     - minor
     - The benches and the production trim ask make (make -q) whether their binary is current.
     - Rows model, tester and every row that trims.
   * - 37
     - The README still said that the search runs on the transistors and that the model and tester were not built, and the mismatch record had been made with the transistor search.
     - minor
     - The README and the datasheet describe the model and the tester; make mismatch, make crossings and make headroom were run again with the tester's codes.
     - doc/mismatch.rst, doc/crossings.rst, doc/headroom.txt and doc/datasheet.rst.

The reader also checked and found to close: the model's 20 kHz error between the fit codes (at most 0.17 %
at any code, 0.096 % at tt), the 100 kHz error at code 31 (from the sampled model's hold, 0.06 % in
continuous time), the mirror-pole fit point against the pole at every corner and fit code, the two-tone
reading near a tie (at most 0.008 % from the model's corner), the task's settle and window counts at the
slowest part a corner can give, the characterisation at 0 and 85 °C, the code the hold bench replays, the
reset behaviour in Icarus, and the CPU time of each bench (at most 26 s).


Review of the signed-off first stage
------------------------------------

A reader who had no part in the first stage ran its benches and decks of its own on the signed-off design
(bias and 3 kHz section extracted) and reported these faults. Figures in the last column come from the runs
named there, with the bias and the 3 kHz section extracted and the other blocks schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - 38
     - The 3 kHz outputs couple unequally to VDD: OUTP runs beside VDD for 283 um, OUTN never does, and they cross the transistor column on different layers. Extracted coupling to VDD is 47.6 fF against 11.5 fF, and OUT3's differential ripple is 0.058 mV extracted against 0.004 mV on the schematic.
     - major
     - The 3 kHz section redrawn: each output between VSS shields along its whole run in one met2 bank clear of the mirror and common-mode rows, cmc out from between them. Coupling to VDD is now 10.3 fF on each output.
     - Row ripple_3k (at most 0.01 mV, extracted): 0.0067 mV worst at slow (ripple bench, 4 samples).
   * - 39
     - The drawn 3 kHz outputs carry about 0.5 pF of wiring each, the 20 kHz and 100 kHz schematics 50 fF. With 0.45 pF on those two the trim row fails at tt, 8 of 24 values outside 4 %.
     - major
     - Open: the 20 kHz and 100 kHz schematics still carry 50 fF. Scaled from the redrawn 3 kHz section's 650 fF per output (496 x 409 um) with a route to a modulator, the estimates are 0.92 and 1.42 to 1.53 pF, about 20 % and 27 % of an 8 pF node against 11 %. The sizing that met 11 % by growing both nodes threefold was withdrawn after review (rows 53 to 58). The 500 Hz section carries 0.75 pF.
     - Listed in signoff/pending (wire_estimates). Trim rows with 0.45 pF on both nodes fail at tt (review); the withdrawn sizing passed them (-2.60 to +2.50 %, 8 samples).
   * - 40
     - No capacitance at IIN but the sensor's: the TIA's worst margin is 48.07 degrees, 45.56 with 2 pF more and 38.3 with a 20 pF sensor.
     - major
     - An IIN pad estimate in every sensor bench (the kit's ESD diodes and 2.3 pF, 3.1 to 3.4 pF in all); Miller capacitor 0.18 pF, Cf 0.194 pF. A stretch row reads the margin with a 20 pF sensor, and make tia-sensor-range finds the largest sensor for 45 degrees.
     - Row tia_stability with the pad: 48.4 degrees worst (fast, 85 C, 1.62 V, code 0). Stretch row tia_stability_20p: 40.8 degrees at fast, missed. Largest sensor with the pad at code 0: 17.3 pF (tt), 20.6 pF (slow), 13.9 pF (fast).
   * - 41
     - The CMFB holds every output's common mode 20 to 58 mV above VREF, since its gain is about one and the common-mode sources sat in other width bins than the CMFB diode.
     - major
     - One CMFB diode device, and every common-mode source in its width bin at its length; the 500 Hz section's sources are seven units of that device.
     - Row cm_offset (hold bench, within 10 mV at the tester's code and the four supply and temperature ends): -7.5 to +7.0 mV over tt, slow and fast before the 500 Hz section joined.
   * - 42
     - A DC sensor current moves every corner: -1.1 % at 25 nA, -4.4 % at 50 nA, -17.5 % at 100 nA, while the 100 Hz gain hardly moves.
     - major
     - None in this stage: the DC servo comes with the second stage. The dc_range bench and make dc-range record the shift at tt and slow.
     - make dc-range (not yet run on this design).
   * - 43
     - The 3 kHz layout: ports inside a 20-line bank, sinks and common-mode sources not common-centroid (centroids 20.7 um apart), no dummies, guard rings metalled on one side, and a placer whose centroids cannot be read from the code.
     - major
     - Rows written out in the script; sinks, common-mode sources and input pairs ABBA with dummies at every row end; guard rings metalled all round; ports on labelled stubs at the bottom edge; VDD and VSS rails; met5 VSS shield over the MIM array.
     - signoff run signoff/sieve_lowpass_3k.toml: zero DRC errors in both decks, LVS match, cmfb_stability_3k at least 89.0 degrees.
   * - 44
     - Rf is res_high_po alone where the specification asks for res_xhigh_po feedback.
     - minor
     - Nine units of res_xhigh_po in series with res_high_po at about -0.42e-3/K, 1.073 MOhm; the bodies' 4kT/R added by the noise bench as in_xhigh_na.
     - Rows gain, main and noise: gain 119.08 to 121.49 dBOhm, main 118.52 to 121.35 dBOhm, noise 0.137 nA worst with in_xhigh_na 0.024 nA (fast).
   * - 45
     - Smaller points: a tc1 of 2000 ohm/sq at every corner; the bias string's silent xhigh_po bodies; the start-up bench loaded with small diodes; stale failure notes and datasheet figures; a 370 kB headroom listing.
     - minor
     - tc1 from each corner's xhigh_rs; the string's bodies bounded by a .noise run with high_po of equal value (0.85 pA rms against 134.8 pA at fast); the start-up bench (benches/startup.sp) loads the bias with the TIA and the four sections as field_sieve wires them, with Newton's voltage tolerance at 1 mV so that its low-supply steps converge; failure notes mended; doc/headroom.txt keeps each block's worst device.
     - tests/test_headroom_summary.py; rows startup and startup_release on the startup bench with the real loads at tt, slow and fast (bias and 3 kHz section extracted): settle_us at most 54.8, 72.2 and 45.9 us, kick node at most 17.1, 13.7 and 20.0 mV. The 100 kHz transconductors' bias node, the largest gate load, settles 216 to 360 us after the 1 us ramp at code 0 (load_settle_us, printed for the record and held by no row).

The fourth section
------------------

The 500 Hz section was reviewed before it was sized in detail by a reader who had no part in it, with the
specification, the architecture, the first stage's datasheet and the 3 kHz section's netlists. The reader
worked its cases by arithmetic on the kit's figures and by short runs of a sketch: the 3 kHz section with a
6 by 5 series-parallel division and its sinks and common-mode sources scaled to 1/30, on ideal bias currents.
The failing cases below are that sketch's, not the section as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - 46
     - A division sized for matching alone puts the mirror pole near 53 fc, where the 20 kHz section's sits at 14 fc. The pole's lift of the corner then differs between the two, so with the code trimming the 20 kHz channel the 500 Hz channel lands +1.16 % at slow and -1.39 % at fast, and the trim stack reaches about 5.2 % against 4 %.
     - major
     - Units of W = 1.2, L = 20 um, five diode stacks of four against an output stack of 24, so that the long stack's own delay puts the pole at 12.5 fc, as the 20 kHz section has it.
     - Row trim at tt, slow and fast; the ratio of the 500 Hz corner to the 20 kHz one over codes 16 to 31 stays within 0.9997 to 1.0056 (section decks, schematic), and make mismatch with four sections.
   * - 47
     - From rest each output rises at about 0.23 V/ms, so the 500 Hz section settles only after about 4.5 ms. A 12 ms whole-channel run read over 2 to 12 ms gives the 100 Hz tone 1.9 dB high, about 122.5 dBOhm at slow, which fails main_500 on a good part.
     - major
     - The chain bench runs a second transient from power-up with the 100 Hz tone alone, 16 ms long, and reads the last whole period (6 to 16 ms).
     - Rows main_500_tt and main_500 (chain bench).
   * - 48
     - Common-mode sources and sinks scaled to 1/30 in other units than their reference diodes sit 907, 878 and 933 mV at tt, slow and fast. With about 88 nS of common-mode loop gain per node, 0.9 nA of ratio error is already 10 mV.
     - major
     - Sinks of three units of the bias diode's own 10/20 device under a cascode, and common-mode sources of fourteen series units of the CMFB diode's own 4.48/8 device.
     - Row cm_offset (hold bench) at every corner and condition.
   * - 49
     - Two plain sinks on each output give about 0.96 GOhm, near 30/Gm, which raises fc by 2.5 to 3.3 % and lowers the gain by 0.21 dB. A cascode built as a diode stack needs 1.74 V at slow, 0 C.
     - minor
     - Each sink stands under a weak-inversion cascode whose gate comes from a two-diode stack fed by copies of the mirror diodes, a current set by the tail.
     - The output-resistance deck (benches/lowpass_500_rout.sp): 4.46 GOhm at fast and 85 C against 100/Gm = 3.09 GOhm (schematic); make headroom.
   * - 50
     - A 12 to 16 ms transient of the whole macro at a 2 us step costs 5 to 8 CPU minutes a corner.
     - minor
     - The 100 Hz run steps up to 20 us, with the 1 kHz and 30 kHz tones left in their own 2.5 ms run.
     - CI wall time in the README.
   * - 51
     - Copying the 3 kHz section's 1.0 pF gate device onto a 20 pF node with the wire estimate gives a non-MIM share of about 13.3 %, against 11 % or less, and skews the channel by about 0.3 % over the MIM corners.
     - minor
     - A gate device of 88 um2, which leaves the node's non-MIM share at 10.6 %, beside 10.5 % for the 20 kHz node.
     - Row trim at slow and fast; the ac bench's node capacitance.
   * - 52
     - The plan's 40,000 um2 of MIM is 40 pF a side, which puts the corner near 234 Hz, outside the code range.
     - minor
     - Eight MIM units of 32.44 um a side, 16,838 um2 in all.
     - Row trim; the ac bench's node capacitance (about 18.8 pF at tt).

The reader also checked and found to close: junction leakage at the outputs at fast and 85 C (about 10 pA
against 1 % of the divided branch), the division's matching (sigma of the ratio 0.34 to 0.37 %), slew and THD
at 1 kHz with 0.2 uApp (0.61 % at slow), the common-mode loop's crossover near 0.6 kHz with its next pole
near 7 kHz, start-up from either rail, the 100 Hz gain reading, the supply current (about 2 uA) and headroom
at slow and cold.

The 20 kHz and 100 kHz nodes with wire estimates
-------------------------------------------------

The drawn 3 kHz section's 650 fF per output, scaled by each section's half-perimeter with its rows laid as
in the 3 kHz script, and 250 um of shielded met3 to a modulator at 0.26 fF/um, give 0.92 pF on each 20 kHz
output and 1.42 to 1.53 pF on each 100 kHz output. At the plan's 8 pF that is about 20 % and 27 % of the
node outside the MIM, against 11 %. A sizing that kept the share under 11 % grew both nodes and their Gm
threefold (20 kHz mirror 2 to 3, 100 kHz mirror 1 to 3 with cascoded sinks, nine MIM units per output).
It passed the trim row at every corner with 8 samples (-2.60 to +2.50 %, trim bench, bias and 3 kHz
section extracted, the rest schematic). A reader who had no part in it was given the requirements, the
plan and the netlists, and broke it with the cases below, worked by arithmetic and by decks of one section
on its bias (schematic). The sizing was withdrawn, the sections keep the plan's 8 pF nodes and 50 fF
estimates, and the item stays in signoff/pending (wire_estimates).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - 53
     - The grown 100 kHz section has a second stable state with both outputs low. With its pair off, the load transconductor's cascodes stay biased and its sinks take 26 I_ref per output, the mirror gives 9 and the twelve common-mode sources at most 15.3. Started at 0.3 V at code 31 the outputs settle at 0.326 V (tt), 0.540 V (slow) and 0.351 V (fast), and a 50 nA common-mode kick leaves them there.
     - critical
     - Sizing withdrawn. A section lifts itself only if its sinks carry more than 1.5 times the mirror output (the 8 pF sections carry 5/3 and 1.75); a later sizing needs that margin, or a pull-down on the cascode bias, and a row that starts the outputs at 0.3 V.
     - The reader's operating-point decks at tt, slow and fast (schematic); signoff/pending (wire_estimates).
   * - 54
     - The grown sections need blocks of about 580 x 605 um and 472 x 1415 um, 1.02 to 1.09 mm2 of the 0.75 mm2 planned for the whole macro, mostly sink units.
     - major
     - Sizing withdrawn. Sinks of fewer, shorter units would cut the area, since their error goes only to the common-mode loop.
     - signoff/pending (wire_estimates).
   * - 55
     - The 100 kHz mirror units fell to 0.39 of their area at a 1 to 3 ratio. In a make mismatch run at tt stopped after 20 of 30 draws, the 100 kHz channel's sigma read 0.95 % against 0.79 % in the recorded three-section run, and the 100 kHz against 20 kHz sigma 0.74 % against the plan's 0.43 %.
     - major
     - Sizing withdrawn.
     - The partial make mismatch run at tt (stopped when the sizing was withdrawn).
   * - 56
     - The 100 kHz bias node's gate area rose from 28,800 to 54,400 um2 on 2 I_ref, and its settling within 2 mV after a 1 us supply ramp from 309 to 561 us (tt, code 0, the reader's deck of the section on its bias, schematic), past the start-up bench's 400 us window.
     - major
     - Sizing withdrawn. The start-up bench prints load_settle_us for the largest bias node, which no row holds.
     - Start-up bench (load_settle_us).
   * - 57
     - The 100 kHz wire estimate used two block lengths (1415 and 1562 um); with 1.53 pF the share was 11.2 %.
     - minor
     - Sizing withdrawn.
     - None.
   * - 58
     - Transistors in the whole macro rise from 1491 to 1981, a third more CPU in every whole-macro run of CI.
     - minor
     - Sizing withdrawn.
     - CI wall time in the README.

The reader also checked and found to close: headroom at tt and slow (sinks in weak inversion at 0.42 V),
the mirror poles at 13 to 14 times the corner, output resistance at tt, the common-mode loops, the supply
current (about 68 uA), the TIA's load and the noise.
