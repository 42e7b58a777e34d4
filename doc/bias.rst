Bias reference and tail mirror
==============================

Design
------

The tail of the pair comes from two cells. ``biasdac`` holds a beta-multiplier reference with its start-up and EN switches, and ``mirror`` holds the tail legs. The reference's diode sets NBIAS, and every tail finger copies it.

- The reference diode MR is one finger of 7 um at L = 0.7 um. Four fingers of the same size (MK1 to MK4) carry the same current at a quarter of the density, with the rppd resistor RK (2 x 5 um) under their sources. A PMOS mirror of two 20 um, L = 0.3 um devices closes the loop.
- The mirror has an always-on base leg of 8 fingers of 7 um and three binary legs of 2, 4 and 8 fingers of 6.72 um, all at L = 0.7 um. The binary legs are 4% narrower, so the LSB is 0.24 of the base leg and no step from one code to the next reaches 25%.
- Each leg has a switch at its drain, at L = 0.13 um and twice the leg's width. The base leg's switch takes EN, the binary legs' switches take BIAS[0] to BIAS[2]. The diode has the same switch, so every path from NBIAS to VSS sees the same drop.
- The resistor's sheet resistance and the devices' mobility move the reference in opposite senses where slow goes with hot and fast with cold, as at the locked corners.

We sized the cells from schematic runs at tt, ss and ff and at the crossings of slow-cold and fast-hot, with the tail node held by a source.

- The ratio is a count of fingers of one width and length. In the kit's model a wide finger carries more current per um than a narrow one, about 25% between 28 and 7 um fingers, so a ratio set by width moves with the gate voltage (case B1 of the design review).
- The switches sit at the legs' drains. At their sources, an off leg's source floated up and switching it on pulled charge from NBIAS, so a step from BIAS 0 to 7 took 9.0 ns at ss to settle (case B2).
- The PMOS mirror's length sets how much its two drain voltages differ over the corners. L = 0.3 um gave the least spread of the tail over tt, ss and ff among the sizes we ran.

Magic extracts 18 MOS instances from ``biasdac`` (16 devices and 2 dummies) and 30 from ``mirror`` (22 tail fingers, 2 dummies and 6 switch fingers), 48 together against the budget of 50.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Function
   * - biasdac
     - EN
     - high runs the reference, low turns it off, pulls NBIAS to VSS and PBIAS to VDD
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
     - switch of the base leg
   * - mirror
     - BIAS[2:0]
     - switches of the binary legs, 4, 2 and 1 LSB
   * - mirror
     - VSS
     - sources, bodies, dummies and guard ring

EN and start-up
---------------

With EN low, MOP holds PBIAS at VDD, MON holds NBIAS at VSS, every leg's switch and the diode's switch are off, and the start-up node is held low. With EN high, a weak PMOS (0.5 x 2 um) lifts the start-up node, and MSI pulls current from PBIAS into NBIAS until NBIAS turns MSN on and pulls the node down again. With TAIL at 0.59 V and BIAS 4 the start-up node settles at 4 to 16 mV at tt, ss and ff and at 24 mV at slow-cold (ss, 1.14 V, -40 C), in runs of a copy of the bias bench on the committed netlists at commit 40bf429 that also printed the node.

Bench
-----

``benches/bias.sp`` runs on ``mirror`` with ``biasdac`` inside. It holds TAIL at a fixed voltage, the mean of the tail node in oscillation. It finds the tail at each code from eight operating points, then runs one transient of 80 ns: EN rises at 5 ns with BIAS 4, BIAS goes to 0 at 30 ns and to 7 at 45 ns, and EN falls at 60 ns. A settling time is the last time the tail leaves a band of 2% about its mean over the last 5 ns before the next step, from the middle of the step.

The locked corners take no parameters, so signoff cannot hold TAIL at each corner's own mean. Every bias row runs at the lowest and the highest of the three means, 0.53 and 0.65 V, at each corner (case B4). The means come from the stand-in start-up deck at the band top at BIAS 4 (below), and ``tests/test_pair_startup.py`` holds them to ``bias.tail_node_v`` in ``design/hbvco.toml`` within 0.02 V.

Results
-------

Signoff ran the bench on the extracted cells at tt, ss and ff in ``signoff run signoff/hbvco.toml`` at commit 40bf429. Every bias row passed.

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
     - 1.889
     - 2.339
     - 2.790
     - 3.241
     - 3.692
     - 4.142
     - 4.594
     - 5.044
   * - tt
     - 0.65
     - 1.924
     - 2.382
     - 2.842
     - 3.300
     - 3.760
     - 4.218
     - 4.678
     - 5.136
   * - ss
     - 0.53
     - 1.817
     - 2.250
     - 2.685
     - 3.118
     - 3.553
     - 3.986
     - 4.420
     - 4.853
   * - ss
     - 0.65
     - 1.841
     - 2.279
     - 2.721
     - 3.159
     - 3.600
     - 4.038
     - 4.479
     - 4.917
   * - ff
     - 0.53
     - 1.840
     - 2.278
     - 2.717
     - 3.156
     - 3.595
     - 4.033
     - 4.472
     - 4.911
   * - ff
     - 0.65
     - 1.884
     - 2.333
     - 2.783
     - 3.232
     - 3.682
     - 4.130
     - 4.580
     - 5.029

.. list-table:: Rows of our own, worst of both TAIL voltages
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - tail at BIAS 4 (mA)
     - 3.2 to 4.0
     - 3.692 to 3.760
     - 3.553 to 3.600
     - 3.595 to 3.682
   * - largest step (%)
     - 25 or less
     - 23.8
     - 23.8
     - 23.8
   * - smallest step (%)
     - 0 or more
     - 9.8
     - 9.8
     - 9.8
   * - BIAS 7 over BIAS 0
     - 2.6 or more
     - 2.67
     - 2.67
     - 2.67
   * - settling after EN (ns)
     - 20 or less
     - 15.97
     - 18.89
     - 11.40
   * - settling after BIAS 0 to 7 (ns)
     - 10 or less
     - 6.64
     - 6.06
     - 5.65
   * - tail with EN low (uA)
     - 1 or less
     - 0.087
     - 0.155
     - 0.030

- The tail at BIAS 4 spreads 1.06:1 over the locked corners at either TAIL voltage, and TAIL from 0.53 to 0.65 V moves it by 1.2 to 2.4%.
- The reference and its EN logic draw 0.47 to 0.49 mA from VDD.
- The settling after EN at ss has 1.1 ns of margin. The schematic gave 17.6 ns, so extraction added 1.3 ns. The routing of the block adds capacitance to NBIAS, so this row is the first to watch on the block.

The sizing reads the tail of each corner and code from ``design/tail_ma.csv``, which ``python3 -m tankcells.tail`` writes from the same bench on the committed schematic netlists, each corner at its own mean tail node. It agrees with the extracted runs above to within 0.1% at equal TAIL voltage.

Pair with the real tail
-----------------------

The stand-in start-up deck ``benches/pair_startup.sp`` now takes its tail from ``biasdac`` and ``mirror``, and its tank from the block parameters (``benches/tank.spice``, written by the sizing, with the leads as their own elements). An ideal capacitor and resistor stand in for capbank, varactor and loss. EN rises at 1 ns, and a charge of 1e-16 C kicks TANKP at 21 ns. An ideal switch clamps the two tank nodes together until the kick, since round-off otherwise grows into an oscillation before it (case B3). t90 is counted from EN.

- At the band top the capacitor puts code 0 at 1.0 V at the sizing's frequency for the corner, and the loss is the corner's loaded Q at that frequency (603, 525 and 688 ohm at tt, ss and ff).
- At the band bottom every corner runs at 4.6 GHz with the window's loss at ss, 442 ohm.

We ran the deck at BIAS 4 at every locked corner and band end on the committed netlists at the commit of this note, with ``tankcells.startup.run_all`` as ``tests/test_pair_startup.py`` runs it.

.. list-table:: Pair at BIAS 4 with the real tail
   :header-rows: 1

   * - Corner
     - Band end
     - f (GHz)
     - Tail (mA)
     - Tail node (V)
     - Swing per side (V)
     - vgd max (V)
     - vgs max (V)
     - t90 from EN (ns)
   * - tt
     - top
     - 5.649
     - 3.73
     - 0.598
     - 0.647
     - 1.268
     - 1.276
     - 23.9
   * - tt
     - bottom
     - 4.616
     - 3.75
     - 0.629
     - 0.565
     - 1.103
     - 1.128
     - 26.8
   * - ss
     - top
     - 5.489
     - 3.56
     - 0.544
     - 0.596
     - 1.187
     - 1.213
     - 25.0
   * - ss
     - bottom
     - 4.627
     - 3.57
     - 0.560
     - 0.545
     - 1.081
     - 1.120
     - 27.8
   * - ff
     - top
     - 5.832
     - 3.69
     - 0.663
     - 0.663
     - 1.293
     - 1.294
     - 23.4
   * - ff
     - bottom
     - 4.607
     - 3.71
     - 0.705
     - 0.559
     - 1.083
     - 1.103
     - 26.3

vds equals vgs in this deck, since each tank node is the drain of one device and the gate of the other. The bias rows hold TAIL at 0.53 and 0.65 V, which lie within 0.015 V of the band-top means above.

- The core current equals the tail of the bias bench within 0.5% at every corner.
- At ss at 4.6 GHz the pair gives at least ``div_drive_v`` per side with margin. At ff at the band top the pair's gate oxide stays within 1.65 V, so ``test_gate_oxide_within_rating_at_ff`` passes and is no longer a listed miss.
- These are the pair's voltages alone. The Kvco note adds a code table on the tank with the drawn capbank and varactor, which takes the worst of the pair, the varactor gates and the capbank switches at the band top at VCTRL 0.2 and 1.0 V (finding 23). The block's stress bench comes later.

Start-up margin
---------------

The sizing now takes the pair's gm at ss at the bottom limit of the band, 442 ohm, with the least tail that gives ``div_drive_v`` per side there, 3.20 mA (sizing report). gm R/2 of 3 then needs 13.57 mS a device. A second simulation of one device at the start-up point, gate and drain at 1.14 V and the source at the tail node with its body effect, gave 13.39 mS for the 55.2 um pair that the gm/Id table first asked for, short of the margin. The pair now has 5 um fingers, 60 um a device, and gives 13.8 mS there (``tests/test_sizing.py::test_pair_gm_at_the_start_up_point``).

Code table
----------

``python3 -m tankcells.codes`` runs the start-up deck at every code, locked corner and band end and writes ``doc/bias_codes.rst``: for each, the highest code that keeps the pair within its rating and the lowest code that gives ``div_drive_v`` per side. With the pair alone, every code from 0 to 7 stays within the rating at every locked corner and band end, at 1.46 V at the most (ff, band top, BIAS 7). The lowest code that gives the drive is 0 to 3, so every corner and band end has usable codes, and BIAS 4 meets both everywhere. The generator ran at the commit of this note and took 2251 s of user time on 5 jobs.

Weak points
-----------

- The settling after EN at ss is 18.9 ns against 20 ns.
- The bench holds TAIL at both ends of the three means, not at each corner's own.
- The crossings are not run in this step. The schematic runs we made while sizing gave 2.35 mA at BIAS 4 and 3.21 mA at BIAS 7 at slow-cold, and 4.94 mA at BIAS 4 at fast-hot with 1.56 uA with EN low. Build step 10 runs them on the block.
- No bench moves the mirror's devices by a gradient, and the reference's MK and MR fingers sit in a separate cell from the tail fingers, so a gradient across the two cells moves the ratio.
