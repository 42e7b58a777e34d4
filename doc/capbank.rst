capbank design note
===================

Design
------

``capbank`` is the 8-bit coarse tuning bank of the tank. A unit is a square cap_cmim on each side, its top plate on the tank node and its bottom plate on a switch node. An sg13_lv_nmos switch joins the two switch nodes of a bit. Bit k has 2^k units on each side and one switch of 2^k times the unit switch width.

* On (CAP[k] at VDD), the switch nodes sit at 0 V and at the differential ground, and each unit adds half of one MIM.
* Off (CAP[k] at 0 V), each switch node is held at VMID, half of VDD, through a bias resistor. Each MIM is then in series with its switch node's capacitance, to ground and across the switch.
* Each switch node has its own rppd bias resistor to a node X[k], and X[k] is driven by a small inverter on CAP[k] that runs from VMID. An rppd divider of two equal resistors makes VMID from VDD, so it draws about 20 uA. The inverters draw no static current.
* Two unit pairs tied to VSS form the always-on padding section.
* A full row of dummy units closes each half of the array at the top and at the bottom, and one dummy ends every other row at the outer edge. Both plates of a dummy are on the tank node, so extraction sees a shorted capacitor and LVS drops it.

Layout, netlist and sizes come from one parameter object (``tankcells/capbank.py``). The unit's MIM size and the padding count come from the sizing report.

Ports
-----

==========  =========  ======================================================
Port        Layer      Function
==========  =========  ======================================================
TANKP       TopMetal1  top plates of the left half
TANKN       TopMetal1  top plates of the right half
CAP[7:0]    Metal4     bit k adds its units when high, CMOS levels
VDD         Metal2     supply of the VMID divider
VSS         Metal1     p+ ring of the centre column, padding and substrate
==========  =========  ======================================================

Sizes
-----

Each finger count is odd, so a switch has as many drain strips as source strips and looks the same from TANKP and from TANKN. Fingers stay under 30 um, so that the whole cell keeps few MOS instances.

===  ==============  ==================  =======================
Bit  Units per side  Switch width (um)   Fingers x finger (um)
===  ==============  ==================  =======================
0    1               2.7                 1 x 2.7
1    2               5.4                 1 x 5.4
2    4               10.8                1 x 10.8
3    8               21.6                1 x 21.6
4    16              43.2                3 x 14.4
5    32              86.4                3 x 28.8
6    64              172.83              7 x 24.69
7    128             345.54              13 x 26.58
===  ==============  ==================  =======================

* Unit cap_cmim, 1.92 um square, about 5.86 fF. The sizing moved it from 1.95 um once it took the varactor's measured large-signal range (Kvco note).
* Bias resistors, rppd 0.5 um wide, five segments of 12 um, one for each switch node and two for the VMID divider.
* Inverters, sg13_lv_nmos and sg13_lv_pmos of 0.5/0.13 um. The PMOS and its n-well sit at VMID.

Magic extracts 46 MOS instances, under the 50 that the CI budget allows the cell.

Placement
---------

Each half is 27 rows of 16 unit sites and an outer column of dummies, the right half a mirror image of the left about the tank axis. The rows from the centre outward are bit 0 (one unit, in the centre row), bit 7 (four rows on each side of the centre), bit 6 (two), bit 5 (one), bit 4 (eight units), bit 3 (four), bit 2 (two), bit 1 (one), padding (one unit) and dummies.

* Every bit's rows are mirrored about the centre row, so each bit's centroid lies on the array's centre line across the rows.
* A row that a bit fills only in part holds its units in the middle of the row. Where they cannot sit on the middle (one unit of bit 1 or of the padding), the row above the centre takes the sites half a site inward and the row below half a site outward, so the two rows share the middle. Bit 0 sits on the middle of the centre row. Each bit's centroid is then the array's centre in both directions.
* The top plate covers the units and the dummies only. An earlier layout of this cell with one top plate over the whole half lost its monotonicity once the partial rows were centred, -1.8 LSB between codes 95 and 96 at tt, because that plate lay over the bottom plates' leads through the empty sites and added to the small bits.

Wiring
------

* A Metal5 bottom plate runs under each row's units and on through the empty sites to a Metal4 trunk of its bit, between the array and the centre column. Bit 7's trunk lies next to the column, so its current has the shortest path.
* A Metal3 plate joins each trunk to its switch.
* The centre column holds one slice for each bit, with the switch, the two bias resistors and the inverter. The switch lies across the axis with its fingers horizontal. Drain strips run on Metal2 to the left bar and source strips on Metal3 to the right bar, with vias every 2 um and 4 um. Drains and sources on different metals, with sparse vias, keep the capacitance between them low, since it adds to the off state.
* CAP[k] enters on Metal4 at the bottom edge and rises to its slice. A p+ ring closes the column.

Results
-------

Every figure below is from the extracted cell with the earlier unit of 1.95 um, run through ``benches/capmono.sp`` and ``benches/capmono.py``. The 1.92 um unit lowers the range and the LSB by about 3%. signoff's capmono row runs on the present cell in every CI run. The corners are the locked corners of the specification. The sizing column is the sizing report's tuning range of the bank at tt times the corner's cap_cmim factor.

Differential capacitance and Q at 5 GHz, from ``signoff sim signoff/hbvco.toml capmono --samples 0``:

======  =============  ===============  ==========  ===========  ==========  ========  =========  ===========
Corner  Code 0 (fF)    Code 255 (fF)    Range (fF)  Sizing (fF)  Difference  LSB (fF)  Q code 0   Q code 255
======  =============  ===============  ==========  ===========  ==========  ========  =========  ===========
tt      293.6          848.4            554.7       552.4        +0.4%       2.176     119        48.4
ss      303.9          921.3            617.4       607.6        +1.6%       2.421     122        35.5
ff      282.9          775.1            492.3       497.2        -1.0%       1.930     115        62.3
======  =============  ===============  ==========  ===========  ==========  ========  =========  ===========

The range and the LSB lie within 1.6% of the sizing at every corner. Code 0 at tt, 293.6 fF, is the sizing's off state and padding, 286.3 and 6.4 fF, within 0.3%. The smallest step of the same runs is 0.20, 0.23 and 0.16 LSB at tt, ss and ff, each between codes 125 and 126.

Monotonicity over mismatch, from ``signoff run signoff/hbvco.toml`` (row mismatch_capbank_monotonic, 40 samples at tt):

* The smallest step lies between 0.190 and 0.209 LSB in the 40 samples.
* One run of the deck with mismatch takes about 16 s of CPU on one thread.

Unit model for the sizing
-------------------------

The sizing solves the unit MIM so that its on state less its off state is one LSB. It takes three figures from the extracted bank, worked out from the tt run above.

* The bank's fixed capacitance to VSS, 22.1 fF differential, is half the 44.3 fF of extracted capacitors between TANKP and VSS, from the top plate and the dummies' bottom plates, all on the tank node.
* One unit's on state is (848.4 - 22.1) / 257 = 3.215 fF, over 255 units and 2 padding units. Against half of the 6.016 fF MIM, this leaves a fringe of 0.41 fF on each side, from the top plate over the bottom plate's margin.
* One unit's off state is (293.6 - 22.1 - 2 x 3.215) / 255 = 1.039 fF. Solved for the series node, the switch node holds 2.30 fF on each side.

``design/hbvco.toml`` carries 2.30, 0.41 and 22.1 fF. With them the sizing gives a unit on/off ratio of 3.09.

The switch width per unit is 2.7 um. An earlier layout of this cell with 2.03 um units gave a Q of 50 at code 255 at tt with 3.0 um per unit, against 45 with 2.7 um, but with 3.0 um its off state left no padding at the high parasitic estimate. The band top comes first, since a missed top fails coverage_top outright while Q costs only margin.

Off-state bias
--------------

The off switch nodes sit at VMID, half of VDD, for two reasons. A higher bias shrinks the junction capacitance of the off switches. But the node swings with the tank. With the gate at 0 V, a node held at VDD reached about 1.73 V at ff in a study outside the repository (High-band LC VCO and divide-by-2 on SG13G2, section Kvco), past the 1.65 V of the SG13G2 Process Specification, section 2.1. Half of VDD keeps the same swing well inside the rating and above 0 V.

We measured what the bias frees by forcing VMID from a voltage source in a copy of the extracted netlist, with the capmono deck at tt. Code 255 does not move, since every switch node of an on bit sits at 0 V.

==========  ============  ==========
VMID (V)    Code 0 (fF)   Q code 0
==========  ============  ==========
0           304.9         128
0.3         298.7         123
0.6         293.6         119
0.7         292.1         117
0.9         289.2         115
1.2         285.5         112
==========  ============  ==========

Half of VDD frees 11.3 fF of code 0 against a grounded node, and VDD would free 8.1 fF more. These are small-signal figures. The swing moves the junction capacitance over each cycle, which the oscillating block shows.

Bit weights
-----------

The bank is monotonic, but its bits are not exactly binary, and their weight depends on the other bits. The table gives each bit's step over 2^k LSB, once from code 0 and once from code 255 with that bit off, at tt from the run above.

===  ===========  ======================
Bit  From code 0  From the other bits on
===  ===========  ======================
0    1.15         0.46
1    1.00         0.43
2    1.06         0.57
3    1.05         0.72
4    1.07         0.85
5    1.07         0.90
6    1.07         0.96
7    1.04         1.00
===  ===========  ======================

The largest step is 6.8 LSB, 14.7 fF, between codes 127 and 128. At the band top that is about 45 MHz, against about 300 MHz of varactor range in the sizing, so it leaves the overlap of adjacent codes. The coverage bench checks that on the block.

We ran the capmono deck on copies of the extracted netlist to find the causes.

* With every extracted wiring capacitor removed, bit 0 steps 1.78 fF from code 0 and from code 254 alike, and the largest step is still 8.7 fF. The fixed capacitance of each switch node (bias resistor body, a single finger's full junctions) weighs most on the small bits.
* With only the capacitors between switch nodes of different bits on one side removed, bit 0 steps 1.33 fF from both codes. These couplings make the weights depend on the code, since a coupled node sits at the differential ground when its bit is on.

Limits of these figures
-----------------------

* The extraction is capacitive only (parasitics "c"). The Q figures hold the devices, the bias resistors and the substrate, but no metal resistance. The switch strips and trunks lower the real Q, most at the large bits.
* The plan expects a bank Q near 70. The extracted bank gives 48 at tt and 35 at ss at code 255.
* VMID is not decoupled. Noise on it moves the off switches' junction capacitance, which adds FM noise. The phase-noise bench has not looked at it yet.
* The voltages across the off switches in oscillation come with the stress runs of the start-up bench on the block.
* The padding is two unit pairs, the sizing's nearest even count at the high parasitic estimate. It is trimmed once the block is extracted.

Commands
--------

From the project root, after ``make``:

.. code-block:: sh

   signoff run signoff/hbvco.toml --only drc,lvs,pex
   signoff sim signoff/hbvco.toml capmono --samples 0
   signoff run signoff/hbvco.toml --only spec

The run folders under ``build/signoff/`` hold each corner's ``capmono.txt``.
