Design review findings
======================

The plan for ``hbvco`` had one review before design work, and a second reading of the plan and the specification later added four cases (S1 to S4). This table keeps each finding in our words, the case that fails without the fix, what we did, and the test or run that covers it. Where that test belongs to a later build step, the step is named and the part's rows stay on ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 27 28

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The capacitance budget held a margin that no cell draws. With the real parasitics code 255 lands near 5.2 GHz, and cap_cmim at bcs moves the bottom above 4600 MHz at ff.
     - high
     - The sizing solves the range from the corner ends (code 0 at 1.0 V at ss, code 255 at 0.2 V at ff) with 1.5% model margin. Padding is an always-on capbank section, drawn and extracted.
     - ``tests/test_sizing.py`` (band ends solved at the corner ends, padding at both ends of the parasitic estimate, kit factors read from the corner file). Coverage bench on the extracted block at ss and ff comes with build steps 6 and 8.
   * - 2
     - A varactor gate on the tank swings across the C-V minimum, and its large-signal slope falls to zero near 1.0 V per side.
     - high
     - Gates AC-coupled through cap_cmim and biased from VCTRL through rppd, wells and sources at VDD.
     - The large-signal Kvco study (Kvco note) at tt, ss and ff, which runs the drawn groups with AC-coupled gates at codes 0 and 255 and both sides of each group boundary. Two of its slopes fall under 100 MHz/V, 93 and 99.6 MHz/V at ss, codes 255 and 191, 0.9 to 1.0 V, so the kvco row stays open. Kvco bench on the block in build step 6.
   * - 3
     - The Kvco window was budgeted on the limits, but the bench measures codes 0 and 255, which spread wider over the corners. f cubed then takes most of the 4:1 window.
     - high
     - MSB-switched varactor groups, and the sizing reports the band factor over the corners and the slope spread left for the varactor.
     - ``tests/test_sizing.py::test_kvco_against_hand_values``. The sizing gives a band factor of 2.79 and 1.43:1 left for the varactor (see the sizing report). Two varactor groups follow at every code, and CAP[6] and CAP[7] add two more each. The Kvco study covers codes 0 and 255 and both sides of each boundary at every corner (Kvco note). Kvco bench in build step 6.
   * - 4
     - The amplitude used (4/pi) I R, which gives more tank power than DC power for an NMOS-only pair.
     - medium
     - The sizing uses (2/pi) I R and refuses any efficiency over 100%.
     - ``tests/test_sizing.py::test_complementary_amplitude_refused`` and the efficiency tests just past the limit. The stand-in start-up deck compares the simulated amplitude with (2/pi) I R (pair stress note). Start-up bench amplitude at ss in build step 6.
   * - 5
     - An rppd-referenced mirror rises 35% at ff and falls 26% at ss, so core_current fails at ff and the start-up margin drops at ss.
     - high
     - The tail is a fixed-ratio mirror of a beta multiplier whose source resistor is an rppd conductance DAC, and its spreads cancel at the locked corners. The sizing reads the simulated tail of each corner and code from a generated table in place of corner factors.
     - Rows ``bias_tail_nominal`` and ``bias_range`` of the bias bench at tt, ss and ff (bias note). ``tests/test_sizing.py::test_tail_loss_and_amplitude_against_hand_values`` and the garbled tail table tests. core_current on the block in build step 6.
   * - 6
     - A divider bench that prints only the duty cycle passes a divider that skips edges or passes the clock through.
     - high
     - Locked divide_ratio row. The bench counts output edges and prints the duty cycle only when every output period is two input periods.
     - Divider bench and post-script tests in build step 4.
   * - 7
     - In a TSPC the second stage's discharge and the output pull-up share one clock-high phase, and the output edges take paths of different depth.
     - high
     - Timing rule written as that sum within the clock-high phase at ss, output retimed by a symmetric latch.
     - Divider bench duty cycle at ss in build step 4.
   * - 8
     - An initial-condition kick is shorted by the bondwire, and a run that does not oscillate reported t90 near zero.
     - high
     - A charge kick into TANKP at the BIAS step. A run oscillates only with 0.5 V or more of steady amplitude, otherwise t90 is the run length.
     - The stand-in deck ``benches/pair_startup.sp`` kicks with charge and prints the run length when it does not oscillate. Post-script tests and the narrowed_pair fault in build steps 6 and 8.
   * - 9
     - The divider drive would be typed in from the start-up results and go stale.
     - medium
     - ``div_drive_v`` lives in ``design/hbvco.toml`` and a row of our own holds the start-up swing to it.
     - Build steps 4 and 6.
   * - 10
     - The trnoise cross-check with the core off has an excess factor of 1 by construction, so a factor-of-2 error in F passes.
     - medium
     - A second static case with the core biased where gm R/2 is about 0.5.
     - Build step 7.
   * - 11
     - One tuning bench for coverage and Kvco made the fault phase alone too long for CI.
     - high
     - Separate coverage and Kvco benches, faults caught by the cheap ones, CI budgeted by wall-clock phases.
     - ``doc/ci_budget.rst`` with the times measured in this step, and CI wall time on every landing.
   * - 12
     - Faults were deferred past the parts they test, and the locked list had no way to hold a fault open.
     - medium
     - Each fault enters with the check that catches it, after its part exists, and stands as an ``unbuilt:fault`` row until then.
     - ``signoff/pending`` holds every unbuilt fault. The faults check runs ``capbank_spacing_cut`` on every landing, caught by drc.
   * - 13
     - Mirroring all TANKP and TANKN shapes fails every correct cross-coupled pair, whose nets must cross.
     - medium
     - Layer-by-layer mirroring outside declared crossover windows, per-layer length and area inside them.
     - Layout check tests in build step 5.
   * - 14
     - Mapping small-signal frequencies through two codes was off by about the threshold, so a good design could lose its overlap figure.
     - medium
     - Overlap taken in capacitance against the varactor's large-signal range, converted to MHz at the end.
     - ``tests/test_sizing.py::test_step_and_overlap_at_both_ends`` for the hand sizing. Coverage post-script tests in build step 6.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 27 28

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ``div2`` is simulated only at 5.38 GHz, but the VCO reaches about 5650 MHz at tt. A divider that drops edges there reads low, and no row watches DIV on ``hbvco``.
     - high
     - Not built yet. The rule is in the design note: the coverage transients count DIV edges at both band ends and every corner, held to 1.99 to 2.01 by a row of our own.
     - Build steps 4 and 6. Held open by the locked divider rows.
   * - S2
     - At ff the tank swings about 1 V each side of the centre tap, so a pair transistor sees about 2 V gate to drain every cycle, above the 1.65 V VGS rating of the 1.2 V NMOS. BIAS 7 is legal and asks for more.
     - high
     - Shown by the first stand-in deck at ff, codes 4 and 7 (pair stress note). With the real bias, BIAS as a calibration code and the loaded tank, the pair stays within 1.65 V at every code and locked corner (bias note, code table). The varactor gates and the off capbank switches join the stress end with the varactor.
     - ``tests/test_pair_startup.py::test_gate_oxide_within_rating_at_ff`` at BIAS 4 at both band ends, which passes (1.31 V at the band top). The block's device-voltage row waits on ``signoff/pending``.
   * - S3
     - Magic extracts no inductance, so the pad-to-bank leads count as zero. About 50 pH of leads uses up the top-of-band margin at ss.
     - high
     - The sizing puts the lead inductance in series with the bondwire (0.05 nH estimated until the route is drawn). The tank capacitance, capbank range and pair gm follow from 0.85 nH.
     - ``tests/test_sizing.py::test_lead_inductance_is_in_series``. The drawn route's inductance in every ``hbvco`` bench in build steps 5 and 6.
   * - S4
     - DIV has no stated load, so the divider rows pass while DIV settles to about 22% to 78% of VDD into a real next stage.
     - medium
     - The port table now states 50 fF at most at DIV. Not built yet beyond that. The divider bench fits the load and a row of our own holds the output high and low levels at every corner.
     - Build step 4. Held open by the locked divider rows.

The first review kept three items as the plan had them: capbank monotonicity over mismatch, the capbank Q, and the area. The capbank build has measured the first two (cases C2 and C3 below).

Cases of the capbank build
--------------------------

Found while the capbank was drawn and extracted. The figures are in the capbank note.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 27 28

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The switches' drain and source strips ran side by side on Metal1 and Metal2 over their whole length. Their capacitance stands in series with the MIMs in the off state. In the first layout (2.03 um units, 3.0 um of switch per unit) code 0 extracted at 374 fF against 200 fF in its schematic, beyond the padding of either parasitic estimate.
     - high
     - Drains on Metal2 and sources on Metal3 with sparse vias, 2.7 um of switch per unit, and the unit MIM solved by the sizing from the switch node, fringe and fixed capacitance of the extracted bank.
     - Code 0 and code 255 of ``capmono`` at tt, ss and ff (capbank note). ``tests/test_sizing.py::test_capbank_against_hand_values`` and ``test_unit_against_hand_values``.
   * - C2
     - The plan expects a 3:1 unit at a bank Q near 70. The extracted unit reaches 3.09:1, but the bank's Q at code 255 is 48 at tt and 35 at ss, without metal resistance.
     - medium
     - None in the bank, since a wider switch adds off capacitance that the band top cannot afford. The loaded tank Q is checked on the block.
     - ``q_code255`` of ``capmono`` at three corners. The start-up and phase-noise benches on the block in build steps 6 to 8.
   * - C3
     - The bits are not exactly binary and their weight depends on the code. Bit 0 steps 1.15 LSB from code 0 and 0.46 LSB from code 254, bit 1 1.00 and 0.43 LSB, and the carry from 127 to 128 is 6.8 LSB. Each switch node's fixed capacitance weighs most on the small bits, and couplings between switch nodes of one side make the weights follow the code.
     - medium
     - None. The bank is monotonic with at least 0.19 LSB in every mismatch sample, and its largest step, about 45 MHz at the band top, stays far under the varactor range.
     - Row mismatch_capbank_monotonic, 40 samples. The coverage bench's overlap of adjacent codes in build step 6.
   * - C4
     - With their units at the inner end of the row, bits 0 to 4 and the padding had their centroid off the array's centre along the rows, so a gradient along the rows moved them against the full rows. Centring them under a top plate that covered the whole half made the bank non-monotonic (-1.8 LSB between codes 95 and 96 at tt), since the plate lay over their bottom plates' leads through the empty sites.
     - medium
     - Partial rows centred, odd rows half a site apart above and below the centre, and the top plate over the units only.
     - ``tests/test_capbank.py::test_bits_share_one_centroid`` and ``test_odd_rows_take_sites_half_a_site_apart``. Row mismatch_capbank_monotonic. No bench simulates a gradient.

Findings of the bias review
---------------------------

The plan's bias section was read again after the pair landed. Findings 15 to 19 come from that reading, 20 to 24 from the reading of the Kvco section.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 27 28

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The beta multiplier holds its tail only where slow goes with hot and fast with cold. At the crossings its spreads add, so no fixed code holds the swing window everywhere.
     - high
     - BIAS is an amplitude calibration code. It sets the reference's rppd DAC, 6.5 + BIAS units of conductance, so BIAS 0 to 7 spans 2.69:1 or more in steps of 22.3% or less after extraction (case B7).
     - Rows ``bias_step_largest``, ``bias_step_smallest`` and ``bias_range`` at every corner, the code table (bias note). The crossings in build step 10, held open by ``unbuilt:study:corner_crossings``.
   * - 16
     - The start-up margin of 3 at 442 ohm needs 13.6 mS a device, and the tail node sits well above 0.35 V in oscillation.
     - medium
     - The sizing takes the pair's gm at the band bottom at ss, with the least tail that gives the divider its drive there. The pair grew from 48 to 60 um a device, wider than the gm/Id table asks, for the body effect at the tail node. The bias bench holds the tail node near the start-up deck's means.
     - ``tests/test_sizing.py::test_pair_gm_matches_the_plan`` and ``test_pair_gm_from_ngspice``, ``tests/test_pair_startup.py::test_tail_node_matches_the_bias_bench``. Start-up bench on the block in build step 6.
   * - 17
     - A capacitive divider at the pair's gates relieves the oxide but not the off device's drain-source voltage, and costs loop gain at ss.
     - medium
     - No divider. The code table limits the higher codes.
     - The code table. The block's device-voltage row, held open on ``signoff/pending``.
   * - 18
     - With an always-on base, BIAS 0 no longer turns the core off.
     - high
     - EN turns the reference, the DAC's base and the tail's switch off and pulls the mirror gate to VSS. The start-up deck is timed from EN.
     - Row ``bias_off`` at every corner, row ``bias_settle_enable``. The excess-factor case with a bench tail in build step 7.
   * - 19
     - The rating was never checked where the stress is largest, code 0 at VCTRL 1.0 V near the band top at ff.
     - medium
     - The stand-in deck runs the band top at every corner. The block's stress bench runs code 0 at both VCTRL ends.
     - ``tests/test_pair_startup.py::test_gate_oxide_within_rating_at_ff``. The block's row waits as ``unbuilt:row:device_voltages_block``.
   * - 20
     - The stand-in deck used 0.8 nH while the sizing uses 0.85 nH with the leads, 6% off in capacitance.
     - high
     - ``python3 -m tankcells.sizing`` writes the bondwire and the leads into ``benches/tank.spice``, and every deck with a tank includes it, with the leads as their own elements.
     - ``tests/test_benches.py``, which holds each deck's inductance from the centre tap to each tank node to the sizing and refuses a typed inductor or a missing include.
   * - 21
     - A VCTRL ramp is far faster than the varactor gate bias, so it reads the wrong slope.
     - high
     - One transient for each VCTRL point, from its operating point, with a window that opens three gate time constants after the kick. The one ramp runs 160 time constants per 0.8 V.
     - ``tests/test_kvco_study.py``: the time constant against a hand calculation and a step of group A's gate bias in ngspice (9.23 against 9.39 ns), the window and the ramp length. The ramp comparison in the Kvco note. Kvco bench in build step 6.
   * - 22
     - An off capbank switch whose drain is held at VDD sees about 1.73 V drain to gate at ff.
     - high
     - Off drains are held near VDD/2 by the capbank's bias divider.
     - Capbank note, off-state bias. The Kvco study prints the largest voltage of any capbank switch, on or off, at every point (Kvco note). The block's device-voltage row, held open on ``signoff/pending``.
   * - 23
     - A varactor gate can pass the rating before the pair does, so a code table of the pair alone allows too much.
     - high
     - The Kvco study prints the varactor gate-to-well voltages, the capbank switch voltages and the pair's at every point, and a second code table takes the worst of the three at the band top at both VCTRL ends.
     - The code tables of the bias note and the Kvco note. The block's device-voltage row, held open on ``signoff/pending``.
   * - 24
     - The FM noise of the bias resistors was spread over all resistors, the smallest possible sum.
     - medium
     - Computed per following group and shared node from the measured slopes.
     - The Kvco note gives each following group's sensitivity and WB's at the code nearest 5.0 GHz, with the gate resistors. pnoise bench in build step 7.

Cases of the bias build
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 27 28

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - In the kit's model a wide finger carries more current per um than a narrow one, about 25% between 28 and 7 um fingers. A mirror ratio set by width read 20:1 where the widths gave 11.8:1.
     - high
     - The reference diode and every tail finger have one width and length, and the ratio is a count of fingers, 16 since BIAS moved into the reference (case B7).
     - ``tankcells/bias.py`` draws the diode and the tail from one finger width. Row ``bias_tail_nominal``.
   * - B2
     - With source switches, an off leg's source floats up, and switching it on pulls charge from the mirror gate. The tail took 9.0 ns at ss to settle after BIAS 0 to 7, against 10 ns.
     - medium
     - Switches at the legs' drains, twice the leg's width. Since case B7 the tail is one leg, and its one switch keeps this form.
     - Row ``bias_settle_code``.
   * - B3
     - With the kick 20 ns after EN, round-off grew into an oscillation before the kick, and t90 came from the simulator.
     - high
     - The stand-in deck clamps the tank nodes together with an ideal switch until the kick.
     - ``tests/test_pair_startup.py::test_the_kick_sets_the_start``, which shows a kick 100 times smaller starting about 1.8 ns later.
   * - B4
     - The locked corners take no parameters, so the bias bench cannot hold the tail node at each corner's own mean.
     - medium
     - Every bias row runs at the lowest and the highest of the three means, at each corner.
     - ``tests/test_pair_startup.py::test_bias_rows_span_the_tail_nodes``.
   * - B5
     - The start-up runs that signoff will make on the block would run at 0.8 nH if a deck typed its own bondwire.
     - medium
     - One generated tank file.
     - ``tests/test_benches.py``.
   * - B6
     - The gm/Id table sweeps a device with its source at VSS, but the pair's source sits at the tail node. The 55.2 um pair that the table asked for gave 13.39 mS at the start-up point at ss, against 13.57 mS for gm R/2 of 3.
     - medium
     - 5 um fingers, 60 um a device, 13.8 mS at that point.
     - ``tests/test_sizing.py::test_pair_gm_at_the_start_up_point`` and ``test_the_earlier_pair_falls_short_at_the_start_up_point``.
   * - B7
     - The block's description puts BIAS into a 3-bit rppd resistor DAC that sets the mirror's reference, and the library is to hold that DAC as a primitive. The landed ``biasdac`` was a beta multiplier with one fixed rppd, and BIAS switched binary legs of the mirror. ``unbuilt:cell:bias_dac`` had been dropped for it. The square law that the description expects (1.66:1 of conductance for 2.75:1 of current) does not hold in the kit's model, where the current goes as about the 1.34th power of the conductance, so that range gives about 2:1.
     - high
     - The beta multiplier's source resistor is the DAC primitive ``rdac``, a base of 6.5 units and branches of 1, 2 and 4, each with a switch of 3 um a unit, and the mirror is 16 fingers at a fixed ratio. The base of 6.5 units (2.08:1 of conductance) is the one that kept both the first step under 25% and the range over 2.6 at ss in the schematic runs. The PMOS pair moved to two fingers of 20 um for headroom at ss. ``bias_step_smallest`` asks for 5% instead of 0.
     - Every bias row after extraction at tt, ss and ff (bias note). ``tests/test_rdac.py`` (placed devices against the netlist, branch units and switch shares against a hand count, every step of the tail table between the linear and the square law, and the same table with two bits swapped or a base twice too large outside it). ``tests/test_biasdac.py`` and ``tests/test_mirror.py``.

Cases of the varactor build
---------------------------

Found while the varactor groups were searched, drawn and studied. The figures are in the Kvco note.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 27 28

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A group's slope lies where its gate crosses the C-V transition, about 0.35 V under its well, and VDD moves that point by 0.12 V between ss and ff. With wells at VDD and 0.2 V under it, the 0.2 to 0.3 V step fell to 25 MHz/V at ff and code 255 while the middle reached 364 MHz/V.
     - high
     - Two wells 0.55 V apart, VDD and a divided well, each group split over both, and large couplings so that the swing spreads each group's slope. The top of VCTRL at ss leans on the VDD well's groups alone, since no well can sit above VDD.
     - The Kvco study at every corner.
   * - V2
     - Groups A, C and E on VDD reach 1.57 V gate to well at ff at VCTRL 0.2 V, 0.08 V under the rating. With the 0.15 um varactor on the RF model and the 27 fF stand-in, the extracted tank reaches 1.646 V there, 4 mV under it.
     - medium
     - None yet. A larger coupling widens the slope but adds to the gate swing.
     - The Kvco study's device voltages. The block's device-voltage row, held open on ``signoff/pending``.
   * - V3
     - The schematic netlists hold no wiring. With the extracted cells the band top at ss falls under the specification's limit at the high parasitic estimate, and the Kvco of the extracted tank is lower than the schematic study's.
     - high
     - Not met. The budget and its attempts are in the Kvco note. The sizing keeps its assumed 60 fF for the varactor at code 0, since the measured figure leaves no padding at the high estimate.
     - The extracted runs of the Kvco study. ``tests/test_sizing.py::test_measured_varactor_at_code_0_fits_the_padding``, a listed miss. coverage_top, held open on ``signoff/pending``.
   * - V4
     - A VCTRL ramp that starts from a hold reads the first step low, 158 against 174 MHz/V at tt and code 0, since the gates lag the ramp everywhere but at the hold.
     - medium
     - The ramp starts 0.05 V under the first point and ends 0.05 V over the last, at the same rate, so the lag is equal at every point.
     - The ramp comparison of the Kvco note.
   * - V5
     - The divided well WB is a shared bias node of three groups, with about 16.7 kOhm of source resistance and no filter below 10 MHz.
     - medium
     - None yet. Its sensitivity is measured for the phase-noise step.
     - The Kvco note's sensitivity table. pnoise bench in build step 7.
   * - V6
     - The committed varactor netlist shows 20 to 25% more capacitance and up to 32% more Q than the extracted cell on the RF model at ss and 4.6 GHz, since the kit's model adds a fringe term to every finger line at its default ``pre_layout=1`` and Magic writes ``pre_layout=0`` with the wiring it extracts.
     - medium
     - None. The Kvco study runs on the extracted cells, and the Kvco note gives both.
     - The varactor Q table of the Kvco note, from ``python3 -m tankcells.kvco_study quality``.
   * - V7
     - With the 27 fF stand-in for the pads, routes and buffers in place of the 450 to 585 fF estimate, and the capbank still sized for the estimate, the band sits about 20% high, and f cubed raises Kvco with it.
     - high
     - Not met here. The tank's re-balance on the measured fixed capacitance moves the band back. The Kvco note lists each miss of the aims with its figure.
     - The Kvco study on the extracted cells. coverage and kvco rows, held open on ``signoff/pending``.

Findings of the divider and tank core reviews
---------------------------------------------

The plan's divider section, and later its sections on the measured parasitics, the tank core and the bias DAC, were read again against the rest of the plan. None of these parts is built yet, so each stands on ``signoff/pending`` as an ``unbuilt:case`` row until its test or run exists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 27 28

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - Taking the latch's opposite phase from the TANKN buffer moves DIV's falling edge earlier by the inverter delay and the clock's excess high time, near 44% at ss, while the latch's two paths drift about 22 ps apart from tt to ss.
     - high
     - The phase source is chosen from schematic runs at all three corners before layout.
     - Not built yet. Divider bench duty at tt, ss and ff before layout and after extraction (build step 4).
   * - 26
     - The timing rule protected the TSPC but not the latch, which has about 15 ps at ss from its data at mid-rail to its pull-down.
     - high
     - The rule ends at the latch, and the divider bench prints the slack at ss at 5.38 GHz and at the ss band top.
     - Not built yet. A row of our own on that slack after extraction (build step 4), ``unbuilt:row:div_latch_slack``.
   * - 27
     - A common-mode second harmonic on the tank shifts the zero crossings of both clock phases, 1.6 to 3.2 points of duty, which the divider bench's ideal sines cannot show.
     - medium
     - DIV ratio and duty measured on ``hbvco`` at the code nearest 5.38 GHz with the divider bench's gating.
     - Not built yet. A row of our own on ``hbvco`` at every corner (build step 6), ``unbuilt:row:div_on_block``.
   * - 28
     - The VCO's swing row and every divider row use exactly ``div_drive_v``, so a part can pass with no margin between swing and sensitivity.
     - medium
     - A divider run at 0.8 ``div_drive_v`` per side.
     - Not built yet. A row of our own at every corner (build step 4), ``unbuilt:row:div_low_drive``.
   * - 29
     - ``div2`` runs inside every block transient but was outside the instance budget.
     - medium
     - The instance budget counts the divider, and its CPU time is measured alone and in the block.
     - Not built yet. ``doc/ci_budget.rst`` once ``div2`` is drawn (build step 4).
   * - 30
     - Every deck so far simulates sg13_lv_pmos with the kit's quasi-static model (``rfmode=0``), which has no channel or gate resistance. With ``rfmode=1`` the landed varactor loads the tank with up to 2.2 mS at ss and 4.6 GHz, about the whole tank's loss.
     - high
     - Every tank run on the RF model, and the varactor redrawn with short channels and fingers for Q. Fixed. Each tank deck selects ``rfmode=1`` with ``alterparam`` and ``reset``, which reaches the extracted netlists that signoff includes. The varactor has channels of 0.15 um in 2 um fingers.
     - ``tests/test_benches.py`` holds every tank deck and the study's decks to the RF model. The varactor and tank Q of the Kvco note, from ``python3 -m tankcells.kvco_study quality``. The swing and start-up rows on the block stay on ``signoff/pending`` (``unbuilt:case:finding_30``).
   * - 31
     - The capacitance freed by the measured parasitics is fixed over the corners, while what replaces it moves with cap_cmim, so padding trimmed at ss moves code 255 at 0.2 V at ff about 50 MHz past coverage_bottom.
     - high
     - The sizing re-solves the allocation from both corner ends with each added femtofarad cornered by its own device.
     - Not built yet. Sizing tests at both corner ends and the band ends on the extracted tank core (build step 5).
   * - 32
     - With the capbank 170 to 215 um from the pads, 10 um leads add 0.08 to 0.15 nH and 0.62 mS of loss at ss, and only ``tankcore`` was to be extracted with resistance.
     - high
     - The capbank next to the pads, 20 um TopMetal2 leads modelled as a ladder from the drawn route, and ``hbvco`` extracted with resistance too.
     - Not built yet. ``tankcore`` and ``hbvco`` with ``parasitics = "rc"`` (build steps 5 and 8).
   * - 33
     - The kvco short form alone needs more core-seconds than the spec phase holds, and ``narrowed_pair`` reruns a 100 ns start-up at three corners on one core.
     - medium
     - Each kvco point starts near its steady amplitude, the start-up run is about 65 ns, KLU, and each bench's CPU time measured on the block.
     - Not built yet. ``doc/ci_budget.rst`` with each bench's measured time on the block (build steps 6 and 8).

Listed misses
-------------

These tests fail today and stay in the suite as expected failures, so CI shows them without failing.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Test
     - What fails
   * - ``tests/test_sizing.py::test_measured_varactor_at_code_0_fits_the_padding``
     - The Kvco study's large-signal varactor at code 0 and 1.0 V at tt is larger than the 60 fF that the sizing assumes, and with it the padding at the high parasitic estimate is negative, so the sizing refuses it (case V3).
   * - ``tests/test_capmono.py::test_stand_in_with_s_switches``
     - ngspice-45 gives an S switch its off resistance in .ac, at 1.2 V and at 5 V on its control, so the stand-in bank with S switches reads its fixed capacitance at every code. The working stand-in switches each bit with a B source.
