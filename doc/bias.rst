Bias reference and tail mirror
==============================

Design
------

The tail of the pair comes from two cells. ``biasdac`` holds a beta-multiplier reference whose source resistor is a 3-bit rppd conductance DAC, with its start-up and EN switches. ``mirror`` copies the reference diode into the tail at a fixed ratio. BIAS moves the reference itself.

- The reference diode MR is one finger of 7 um at L = 0.7 um. Four fingers of the same size (MK1 to MK4) carry the same current at a quarter of the density, with their sources on the DAC's top node SK. A PMOS mirror of two 40 um, L = 0.3 um devices, each in two fingers of 20 um, closes the loop.
- The DAC (``tankcells/rdac.py``, cell ``rdac``) is an always-on base of 6.5 units and three branches of 1, 2 and 4 units between SK and VSS. A unit is one rppd segment of 0.5 x 14.5 um and 3 um of switch at L = 0.13 um. The half unit is two segments in series, one PCell of two segments. Each branch has one switch at its VSS end, as wide as its units, so the switch is the same share of every branch. The base's switch takes EN and the branches' switches take BIAS[0] to BIAS[2].
- The mirror has 16 tail fingers of 7 um at L = 0.7 um, eight units of two fingers between two dummies, so the tail is 16 times the reference. One switch at the tail's drain, twice its width, takes EN. The diode has the same switch, so both paths from NBIAS to VSS see the same drop.
- The resistor's sheet resistance and the devices' mobility move the reference in opposite senses where slow goes with hot and fast with cold, as at the locked corners.

The conductance is 6.5 + BIAS units. The square law of a beta multiplier would give the 2.75:1 current range from 1.66:1 of conductance, but in the kit's model the reference grows as about the 1.3 to 1.4th power of the conductance at these densities, between weak inversion (power 1) and the square law (power 2). The base of 6.5 units gives 2.08:1 of conductance, which keeps the first step under 25% and BIAS 7 above 2.6 times BIAS 0 at every locked corner.

We sized the cells from schematic runs at tt, ss and ff with scratch decks of the bias bench, before the layout.

- A base of 6 units gave a first step of 23.9% at ss, and a base of 7 units a range of 2.52 at ss, with segments of 1 x 28 um.
- One 20 um PMOS finger needed 0.76 V source to gate at ss, 85 C and 0.22 mA, which left the beta devices about 0.19 V drain to source at BIAS 7, out of saturation. Two fingers of 20 um need 0.66 V. One finger of 40 um needs 0.83 V, since the kit's model gives a wide single finger less current per um. With a base of 6 units and 1 x 30 um segments, one 40 um finger gave a range of 2.57 at ss and a last step of 6.9%, and two fingers of 20 um gave 2.97 and 10.6%.
- The ratio is a count of fingers of one width and length, since the kit's model gives a wide finger more current per um than a narrow one (case B1).

Magic extracts 24 MOS instances from ``biasdac`` (22 devices, two of them dummies and four of them DAC switches, and the PMOS pair's two second fingers) and 22 from ``mirror`` (16 tail fingers, 2 dummies and 4 switch fingers), 46 together against the budget of 50. ``biasdac`` also holds 15 rppd segments.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Function
   * - biasdac
     - EN
     - high runs the reference and the DAC's base, low turns them off, pulls NBIAS to VSS and PBIAS to VDD
   * - biasdac
     - BIAS[2:0]
     - switches of the DAC's branches, 4, 2 and 1 units
   * - biasdac, mirror
     - NBIAS
     - the reference diode's gate, the gate of every tail finger
   * - biasdac
     - VDD, VSS
     - supply and ground
   * - mirror
     - TAIL
     - the pair's sources
   * - mirror
     - EN
     - switch at the tail's drain
   * - mirror
     - VSS
     - sources, bodies, dummies and guard ring

Layout
------

``rdac`` places the 13 single segments in one row in the order A B2 A B1 A B2 B0 B2 A B1 A B2 A, so each branch's centroid is the middle segment, and the half unit after them at the right end. SK runs along the row's lower pads on Metal2, each branch has a Metal2 track above the upper pads, and the four switches sit above the tracks, one a row, with their drains brought down to the tracks on Metal3. In ``biasdac`` the DAC sits right of the PMOS pair's well, its SK bar on the beta devices' source band, inside the same guard ring.

EN and start-up
---------------

With EN low, MOP holds PBIAS at VDD, MON holds NBIAS at VSS, the DAC's base, the diode's switch and the tail's switch are off, and the start-up node is held low. The BIAS switches follow BIAS, but no current flows through the DAC with the beta devices off. With EN high, a weak PMOS (0.5 x 2 um) lifts the start-up node, and MSI pulls current from PBIAS into NBIAS until NBIAS turns MSN on and pulls the node down again. The start-up circuit is the one of the earlier reference. Its node voltage in operation was measured on that reference at commit 40bf429 (4 to 16 mV at the locked corners) and not again with the DAC.

Bench
-----

``benches/bias.sp`` runs on ``mirror`` with ``biasdac`` inside. It holds TAIL at a fixed voltage, the mean of the tail node in oscillation. It finds the tail at each code from eight operating points, then runs one transient of 80 ns: EN rises at 5 ns with BIAS 4, BIAS goes to 0 at 30 ns and to 7 at 45 ns, and EN falls at 60 ns. A settling time is the last time the tail leaves a band of 2% about its mean over the last 5 ns before the next step, from the middle of the step.

The locked corners take no parameters, so signoff cannot hold TAIL at each corner's own mean. Every bias row runs at the lowest and the highest of the three means, 0.53 and 0.65 V, at each corner (case B4). ``tests/test_pair_startup.py`` holds the means to ``bias.tail_node_v`` in ``design/hbvco.toml``.

Results
-------

Signoff ran the bench on the extracted cells at tt, ss and ff in ``signoff run signoff/hbvco.toml`` of ``.ci/run`` on a fresh clone at commit 514bfc6. Every bias row passed.

.. list-table:: Tail (mA) after extraction
   :header-rows: 1

   * - Corner
     - TAIL (V)
     - BIAS 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt
     - 0.53
     - 1.859
     - 2.252
     - 2.676
     - 3.131
     - 3.623
     - 4.145
     - 4.702
     - 5.285
   * - tt
     - 0.65
     - 1.907
     - 2.305
     - 2.734
     - 3.194
     - 3.691
     - 4.219
     - 4.783
     - 5.375
   * - ss
     - 0.53
     - 1.827
     - 2.234
     - 2.680
     - 3.156
     - 3.657
     - 4.153
     - 4.616
     - 5.019
   * - ss
     - 0.65
     - 1.859
     - 2.269
     - 2.718
     - 3.199
     - 3.705
     - 4.209
     - 4.682
     - 5.095
   * - ff
     - 0.53
     - 1.881
     - 2.266
     - 2.676
     - 3.110
     - 3.573
     - 4.059
     - 4.573
     - 5.115
   * - ff
     - 0.65
     - 1.941
     - 2.333
     - 2.750
     - 3.191
     - 3.660
     - 4.153
     - 4.674
     - 5.223

.. list-table:: Rows of our own, worst of both TAIL voltages
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - tail at BIAS 4 (mA)
     - 3.2 to 4.0
     - 3.623 to 3.691
     - 3.657 to 3.705
     - 3.573 to 3.660
   * - largest step (%)
     - 25 or less
     - 21.2
     - 22.3
     - 20.5
   * - smallest step (%)
     - 5 or more
     - 12.4
     - 8.7
     - 11.8
   * - BIAS 7 over BIAS 0
     - 2.6 or more
     - 2.82
     - 2.74
     - 2.69
   * - settling after EN (ns)
     - 20 or less
     - 13.17
     - 17.45
     - 9.12
   * - settling after BIAS 0 to 7 (ns)
     - 10 or less
     - 8.00
     - 8.26
     - 6.44
   * - tail with EN low (uA)
     - 1 or less
     - 0.110
     - 0.085
     - 0.068

- The tail at BIAS 4 spreads 1.04:1 over the locked corners and both TAIL voltages.
- The steps fall from 20 to 22% at BIAS 0 to 8.7 to 12.4% at BIAS 7, as the conductance steps fall from 15.4% to 8.0%. At ss the top steps are the smallest, since the beta devices come nearest to leaving saturation there.
- The reference and its EN logic draw 0.46 to 0.48 mA from VDD.
- A BIAS step now moves the reference, so the settling after BIAS 0 to 7 went from 6.1 to 8.3 ns at ss, with 1.7 ns of margin. The settling after EN at ss went from 18.9 to 17.4 ns.
- ``bias_step_smallest`` now asks for 5%, where 0 counted a flat step as met.

Square law at one point
-----------------------

At tt with TAIL at 0.53 V, BIAS 0 to 1 takes the conductance from 6.5 to 7.5 units, 15.4% more. The square law gives 33.1% more current and a linear law 15.4%. The extracted cells give 1.859 to 2.252 mA, 21.1% more, a power of ln(1.211)/ln(1.154) = 1.34. An inverted code would show a falling step, and a bit drawn with twice or half its units a power outside the two laws at the steps it makes. ``tests/test_rdac.py`` holds every step of the generated tail table between the two laws at every corner, and fails on the same table with BIAS[0] and BIAS[1] swapped or with a base twice too large.

Crossings
---------

Outside the locked corners we ran the bias bench on the committed schematic netlists with TAIL at 0.59 V, from a scratch script on the work tree of this change.

.. list-table::
   :header-rows: 1

   * - Crossing
     - BIAS 0 (mA)
     - BIAS 4 (mA)
     - BIAS 7 (mA)
     - Largest step (%)
     - Smallest step (%)
     - EN low (uA)
   * - slow-cold (ss, 1.14 V, -40 C, wcs)
     - 1.168
     - 2.302
     - 3.371
     - 21.4
     - 12.5
     - 0.001
   * - fast-hot (ff, 1.14 V, 85 C, bcs)
     - 2.668
     - 5.202
     - 7.029
     - 21.4
     - 8.1
     - 0.613

BIAS 4 spreads 2.26:1 over the two crossings. BIAS 7 at slow-cold and BIAS 0 at fast-hot both fall inside the window of 3.2 to 3.8 mA of the plan's loss, gain and amplitude section at its ends, so each crossing keeps a usable code in the schematic. The tail with EN low at fast-hot is now within 1 uA. The crossings on the block are build step 10.

Sizing and tables that follow
-----------------------------

``python3 -m tankcells.tail`` wrote ``design/tail_ma.csv`` from the same bench on the committed schematic netlists, each corner at its own mean tail node, and ``python3 -m tankcells.sizing`` rewrote the sizing report from it. BIAS 4 now gives 3.66 mA at all three corners, against 3.55 to 3.73 mA before, and the largest tail at BIAS 7 rose from 5.10 to 5.34 mA. The pair's and the mirror's wires are sized for the largest tail and grew with it.

The code table of the pair (``doc/bias_codes.rst``) and the Kvco study (``doc/kvco_study.rst``) were run again with the new cells, and their generators wrote both notes. What moved:

- The pair's largest voltage at BIAS 7 rose from 1.46 to 1.56 V (ff, band top), still within the rating at every code.
- In the Kvco study's code table, which takes the worst of the pair, the varactor gates and the capbank switches, the highest code within the rating at the band top fell from 6 to 5 at ff. It stays 6 at tt and 7 at ss. BIAS 4 stays within the rating everywhere, at 1.573 V at the most.
- The local Kvco stays between 121 and 358 MHz/V, the extracted band top at ss moved from 5352.8 to 5349.0 MHz, and the varactor table moved by under 1 fF, which leaves the capbank unit at 1.920 um.

Pair with the real tail
-----------------------

The stand-in start-up deck ``benches/pair_startup.sp`` takes its tail from ``biasdac`` and ``mirror``, and its tank from the block parameters (``benches/tank.spice``, written by the sizing, with the leads as their own elements). An ideal capacitor and resistor stand in for capbank, varactor and loss. EN rises at 1 ns, and a charge of 1e-16 C kicks TANKP at 21 ns. An ideal switch clamps the two tank nodes together until the kick, since round-off otherwise grows into an oscillation before it (case B3). t90 is counted from EN.

- At the band top the capacitor puts code 0 at 1.0 V at the sizing's frequency for the corner, and the loss is the corner's loaded Q at that frequency.
- At the band bottom every corner runs at 4.6 GHz with the window's loss at ss, 442 ohm.

``tests/test_pair_startup.py`` runs the deck at BIAS 4 at every locked corner and band end and holds the pair's gate oxide within 1.65 V at ff, the swing at ss to ``div_drive_v`` and the core current to the bias bench. The code table below runs it at every code.

Start-up margin
---------------

The sizing takes the pair's gm at ss at the bottom limit of the band, 442 ohm, with the least tail that gives ``div_drive_v`` per side there, 3.20 mA (sizing report). gm R/2 of 3 then needs 13.57 mS a device. A second simulation of one device at the start-up point, gate and drain at 1.14 V and the source at the tail node with its body effect, gave 13.39 mS for the 55.2 um pair that the gm/Id table first asked for, short of the margin. The pair has 5 um fingers, 60 um a device, and gives 13.8 mS there (``tests/test_sizing.py::test_pair_gm_at_the_start_up_point``).

Code table
----------

``python3 -m tankcells.codes`` runs the start-up deck at every code, locked corner and band end and writes ``doc/bias_codes.rst``: for each, the highest code that keeps the pair within its rating and the lowest code that gives ``div_drive_v`` per side. We ran it on the committed netlists of this change. With the pair alone, every code from 0 to 7 stays within the rating at every locked corner and band end, at 1.56 V at the most (ff, band top, BIAS 7, against 1.46 V with the earlier tail, whose BIAS 7 was 3% lower). The lowest code that gives the drive is 0 to 3, so every corner and band end has usable codes, and BIAS 4 meets both everywhere. That run had the pair on the kit's default quasi-static MOS model (``rfmode=0``), so these swings hold no channel or gate resistance of the pair. The start-up deck has since taken the RF model (finding 30), where one start-up run costs about five times the CPU, and we have not run the code table again, so ``doc/bias_codes.rst`` still gives the default model's figures.

Weak points
-----------

- The settling after EN at ss is 17.4 ns against 20 ns, and the block's routing adds capacitance to NBIAS.
- The settling after a BIAS step at ss is 8.3 ns against 10 ns.
- The bench holds TAIL at both ends of the three means, not at each corner's own.
- The half unit sits at the right end of the DAC's row, off the other branches' centroid, and the row has no dummy segments at its ends. No bench moves the devices by a gradient, and the reference's MK and MR fingers sit in a separate cell from the tail fingers.
- The crossings ran on the schematic only.
