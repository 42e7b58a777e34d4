varactor design note
====================

Design
------

``varactor`` is the fine tuning of the tank. It is split into groups of sg13_lv_pmos varactors. For each group and each side, a cap_cmim couples the tank node (top plate) to a gate node, the PMOS gate sits on that node, and its source, drain and n-well sit on the group's well node. An rppd gate resistor brings the group's bias to the gate node.

* A group that follows VCTRL at every code has its gate resistor on VCTRL itself.
* A group enabled by CAP[k] has its gate resistor on the bias node Vk of its bit, which all groups of that bit share.
* With CAP[k] high, a transmission gate passes VCTRL to Vk. With CAP[k] low, the transmission gate is off and a park switch holds Vk at the park node, VDD in the committed set, so the group sits at one end of its C-V curve. An inverter makes the complement Xk for the transmission gate's PMOS.
* VCTRL has no DC path. It reaches only gates, through the gate resistors and the transmission gates.
* A well node is VDD itself, or a lower supply from an rppd divider between VDD and VSS with a cap_cmim from the well to VSS. The TANKP and TANKN groups on one well share it, so their differential currents cancel there.

Layout, netlist and sizes come from one parameter object (``tankcells/varactor.py``), read from ``[varactor]`` of ``design/hbvco.toml``. The netlist is rendered from ``tankcells/templates/capbank.spice.j2`` and committed as ``netlist/varactor.spice``.

Ports
-----

==============  =========  ============================================================
Port            Layer      Function
==============  =========  ============================================================
TANKP           TopMetal1  tank node of the left half, top plates of its couplings
TANKN           TopMetal1  tank node of the right half
VCTRL           Metal4     control voltage, 0.2 to 1.0 V, reaches gates only
CAP[7], CAP[6]  Metal4     enable of the switched groups, CMOS levels, high follows VCTRL
VDD             Metal4     wells, dividers, switches and inverters
VSS             Metal1     p+ ring, dividers and decoupling
==============  =========  ============================================================

The CAP ports follow the switches of the parameter set. A set with one enable bit or none drops the other ports, and ``signoff/hbvco.toml`` and the block's netlist have to follow.

Sizes
-----

Every varactor has a channel of 0.15 um in fingers of 2 um. On the kit's RF model (rfmode=1) a 1 um channel in 12 um fingers loads the tank with up to 2.2 mS, while a short channel in narrow fingers keeps the channel and gate resistance small. Each group keeps the gate area of the earlier 1 um set, and its coupling grows by 1.24 in side, since a short-channel device has about 1.5 times the capacitance per area at full inversion. A gate resistor is rppd 0.5 um wide in segments of 12 um, 6.24 kOhm for one segment at typ. Coupling capacitances come from the MIM model of ``design/hbvco.toml``, area and edge terms at typ. The time constant is the gate resistor times the coupling and the varactor at full inversion, as ``tankcells/kvco_study.py`` computes it.

=====  ====  ======  =====================  ==================  =============  ===============  =========
Group  Well  Bias    Fingers x finger (um)  Coupling side (um)  Coupling (fF)  Resistor (kOhm)  Tau (ns)
=====  ====  ======  =====================  ==================  =============  ===============  =========
A      WA    VCTRL   80 x 2                 35.1                1854           6.2              13.4
B      WB    VCTRL   36 x 2                 23.7                846            12.3             12.1
C      WA    CAP[6]  12 x 2                 14.1                300            36.7             12.7
D      WB    CAP[6]  6 x 2                  9.4                 134            48.9             7.7
E      WA    CAP[7]  24 x 2                 20.1                609            18.4             12.9
F      WB    CAP[7]  11 x 2                 13.1                260            36.7             11.0
=====  ====  ======  =====================  ==================  =============  ===============  =========

* Well WA is VDD. Well WB is the tap of a divider of 5 segments to VDD and 6 to VSS, 30.6 and 36.7 kOhm, which puts it 0.55 V under VDD at 1.2 V and draws about 18 uA. Its decoupling cap_cmim is 25 um square, about 0.94 pF.
* Transmission gates and park switches, sg13_lv_nmos and sg13_lv_pmos of 1.0/0.13 um. Both park switches park on VDD.
* Inverters, sg13_lv_nmos and sg13_lv_pmos of 0.5/0.13 um on VDD and VSS.

Netlist and instance count
--------------------------

The kit's RF model adds a gate resistance ``rgo`` to each instance line whatever its finger count. The gate bar contacts every finger, so the netlist writes each group's device one line a finger, as Magic extracts it. Parallel identical lines are exactly one line with ``m=`` on the kit's models, ``rgo`` included, so the study decks merge them (``tankcells.netlist.merge_parallel``). ``tests/test_merge.py`` holds the merged committed netlist to the unmerged one in C and Q at every VCTRL step on the RF model.

The parameter object refuses a channel over 0.2 um, a finger over 2 um and more than 24 simulated MOS lines, one a group and side and five an enable bit. The committed set has 22 such lines and 348 fingers. Magic extracts 348 MOS instances, which the study merges to 36 lines, since the outer fingers of a row carry other drain and source areas. Signoff's pex run gives 586.6 fF of wiring capacitance. These counts come from ``signoff run signoff/hbvco.toml --only drc,lvs,pex`` on this set.

Placement
---------

* Each half holds one row for each group, in the order of the parameter list from the bottom. From the axis outward a row holds the trunks, the upright gate resistor, the n-well with the PMOS and its ntap, the gate's via stack and the coupling MIM. The tank's TopMetal1 spine runs along the outer edge.
* The ntap runs along the whole row above the PMOS, since the far end of a row of 80 fingers would lie more than 20 um from an end tap (LU.a).
* Every row aligns on the widest resistor, PMOS and MIM of all groups, so the rows share one column of each.
* The TANKN half is the TANKP half's cell placed mirrored about the vertical axis, so every device of one side has its image on the other.
* Rows lie 2.5 um apart, which keeps n-wells of different well nodes and the ntaps' buried layer apart.
* The centre column holds one slice for each enable bit, one for each divider and the decoupling MIMs above them. An enable slice holds a ptap, the transmission gate's NMOS and the inverter's NMOS, then in one n-well on VDD the inverter's PMOS, the transmission gate's PMOS, the park switch and an ntap. A divider slice holds its two resistors.
* A p+ ring on VSS closes the cell.

Wiring
------

* Gate node. A Metal2 line runs from the resistor's outer pad under the PMOS gate bar to a via stack up to a Metal5 tab of the MIM's bottom plate.
* Well. Sources and drains rise into the ntap's Metal1 and join on a Metal1 bar above the PMOS, and a Metal3 line runs inward over the resistor to the well's trunk. It lies above the resistor's top pad, which may carry the bias line.
* Bias. A Metal3 line runs from the resistor's inner pad to the bias trunk.
* Each half has a Metal4 trunk for each bias and well net of its rows. Row lines are on Metal3, so they cross the other trunks freely.
* Below the rows, a Metal3 strap for each net joins the TANKP trunk, the TANKN trunk and the centre column's rail, so the currents of the two sides meet on the strap. The VSS strap ends on the ring at both sides.
* The centre column has a Metal4 rail for each net. The gates and lower resistor pads of a slice reach Metal3 tracks below it, its drains, sources, taps and upper pads tracks above it, and each track runs to its net's rail.
* The decoupling MIM lies over the rails. Its bottom plate drops to the VSS rail through Via4, and its top plate reaches the well's rail through a TopVia1 on a Metal5 island.
* VCTRL, CAP[k] and VDD leave the bottom edge on their Metal4 rails, where they are labelled.

Range of the generator
----------------------

A study may change the sizes, the groups (3 to 8), their wells and their enables. ``tests/test_varactor.py`` builds the committed set and the other end of the ranges below, and checks each against its netlist finger by finger. We ran drc, lvs and pex on the committed set only.

* Well WA on VDD, WB with 8 and 8 segments and 30 um of decoupling, WC with 1 and 2 segments and 10 um. No enable bit. Six groups on VCTRL at a channel of 0.2 um, with 1 to 100 fingers of 0.5 to 2 um, couplings of 8 to 40 um and 1, 2, 4, 5, 7 and 8 resistor segments.

The earlier set at a channel of 1 um ran clean in drc, lvs and pex over fingers of 4 to 20 um, 1 or 2 fingers a device, couplings of 8 to 25 um and 24 random sets. The generator has changed since (the ntap along the row), so those runs do not cover it.

The parameter object refuses an unknown well, park or enable, a group with no well, a name listed twice or taken by a net of the cell, a well or switch that serves no group, a divider with one side of 0 segments, zero fingers or segments, a size under the kit's minimum or off the 10 nm grid, a channel over 0.2 um, a finger over 2 um, and a set over the instance budget.

Limits
------

* The extraction is capacitive only (parasitics "c"), so it holds no wiring resistance.
* WB is a fixed share of VDD, so it moves with VDD.
* The park node is VDD in the committed set, so a parked group on WB has its gate 0.55 V above its well, and a parked group on WA has its gate on its well, near the C-V minimum. The park parameter also takes a well node.
* The gate poly of each 2 um finger is contacted at one end. Its resistance is not in the extraction. The RF model's sheet term stands for it in every deck.
* WB's divider is a shared bias node of groups B, D and F, with a source resistance of about 16.7 kOhm. Its noise reaches their gates through the wells, which the phase-noise step counts with the gate resistors.

Commands
--------

From the project root, after ``make``:

.. code-block:: sh

   signoff run signoff/hbvco.toml --only drc,lvs,pex -v
   python3 -m pytest -q tests/test_varactor.py
