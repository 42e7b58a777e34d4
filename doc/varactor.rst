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

The sizes come from the large-signal search recorded in the Kvco note. Every varactor has an L of 1.0 um. A gate resistor is rppd 0.5 um wide in segments of 12 um, 6.24 kOhm for one segment at typ. Coupling capacitances come from the MIM model of ``design/hbvco.toml``, area and edge terms at typ. The time constant is the gate resistor times the coupling and the varactor at full inversion, as ``tankcells/kvco_study.py`` computes it.

=====  ====  ======  =====================  ==================  =============  ===============  =========
Group  Well  Bias    Fingers x finger (um)  Coupling side (um)  Coupling (fF)  Resistor (kOhm)  Tau (ns)
=====  ====  ======  =====================  ==================  =============  ===============  =========
A      WA    VCTRL   2 x 12                 28.3                1206           6.2              9.4
B      WB    VCTRL   1 x 11                 19.1                550            12.3             8.5
C      WA    CAP[6]  1 x 3.6                11.4                197            36.7             8.9
D      WB    CAP[6]  1 x 1.75               7.6                 88             48.9             5.4
E      WA    CAP[7]  1 x 7.3                16.2                396            18.4             9.0
F      WB    CAP[7]  1 x 3.4                10.6                170            36.7             7.8
=====  ====  ======  =====================  ==================  =============  ===============  =========

* Well WA is VDD. Well WB is the tap of a divider of 5 segments to VDD and 6 to VSS, 30.6 and 36.7 kOhm, which puts it 0.55 V under VDD at 1.2 V and draws about 18 uA. Its decoupling cap_cmim is 25 um square, about 0.94 pF.
* Transmission gates and park switches, sg13_lv_nmos and sg13_lv_pmos of 1.0/0.13 um. Both park switches park on VDD.
* Inverters, sg13_lv_nmos and sg13_lv_pmos of 0.5/0.13 um on VDD and VSS.

Magic keeps one MOS instance for each gate finger, and the cell has a budget of 24. The parameter object counts the fingers and refuses a set over the budget. Magic extracts 24 MOS instances (14 varactor fingers and 10 switch and inverter devices), 13 cap_cmim and 63 rppd segments, in the pex run of ``signoff run signoff/hbvco.toml --only drc,lvs,pex`` at commit 5ee85c8. That run gives 461.1 fF of wiring capacitance.

Placement
---------

* Each half holds one row for each group, in the order of the parameter list from the bottom. From the axis outward a row holds the trunks, the upright gate resistor, the n-well with its ntap strip and the PMOS, the gate's via stack and the coupling MIM. The tank's TopMetal1 spine runs along the outer edge.
* Every row aligns on the widest resistor, PMOS and MIM of all groups, so the rows share one column of each.
* The TANKN half is the TANKP half's cell placed mirrored about the vertical axis, so every device of one side has its image on the other.
* Rows lie 2.5 um apart, which keeps n-wells of different well nodes and the ntaps' buried layer apart.
* The centre column holds one slice for each enable bit, one for each divider and the decoupling MIMs above them. An enable slice holds a ptap, the transmission gate's NMOS and the inverter's NMOS, then in one n-well on VDD the inverter's PMOS, the transmission gate's PMOS, the park switch and an ntap. A divider slice holds its two resistors.
* A p+ ring on VSS closes the cell.

Wiring
------

* Gate node. A Metal2 line runs from the resistor's outer pad under the PMOS gate bar to a via stack up to a Metal5 tab of the MIM's bottom plate.
* Well. Sources, drains and the ntap join on a Metal1 bar above the PMOS, and a Metal3 line runs inward over the resistor to the well's trunk. It lies above the resistor's top pad, which may carry the bias line.
* Bias. A Metal3 line runs from the resistor's inner pad to the bias trunk.
* Each half has a Metal4 trunk for each bias and well net of its rows. Row lines are on Metal3, so they cross the other trunks freely.
* Below the rows, a Metal3 strap for each net joins the TANKP trunk, the TANKN trunk and the centre column's rail, so the currents of the two sides meet on the strap. The VSS strap ends on the ring at both sides.
* The centre column has a Metal4 rail for each net. The gates and lower resistor pads of a slice reach Metal3 tracks below it, its drains, sources, taps and upper pads tracks above it, and each track runs to its net's rail.
* The decoupling MIM lies over the rails. Its bottom plate drops to the VSS rail through Via4, and its top plate reaches the well's rail through a TopVia1 on a Metal5 island.
* VCTRL, CAP[k] and VDD leave the bottom edge on their Metal4 rails, where they are labelled.

Range of the generator
----------------------

A study may change the sizes, the groups (3 to 8), their wells and their enables. We checked the generator over fingers of 4 to 20 um, 1 or 2 fingers a device, an L of 0.5 to 1.0 um, couplings of 8 to 25 um, 1 to 8 resistor segments, decoupling of 10 to 30 um, 1 to 3 well nodes and 0 to 2 enable bits. We ran drc, lvs and pex on these sets, each clean.

* The first committed set, six groups of 6 to 12 um on wells at VDD and five sixths of VDD.
* The committed set above, whose couplings of 7.6 and 28.3 um and fingers of 1.75 um lie outside those ranges, at commit 5ee85c8.
* The other end of the ranges, which ``tests/test_varactor.py`` also builds. Well WA on VDD, WB with 8 and 8 segments and 30 um of decoupling, WC with 1 and 2 segments and 10 um. No enable bit. Six groups on VCTRL at an L of 0.5 um, each of 2 fingers, with fingers of 4 to 20 um, couplings of 8 to 25 um and 1, 2, 4, 5, 7 and 8 resistor segments, 24 MOS instances.
* Seven groups, all switched, on two divided wells, with one park switch on a well.
* Eight groups on one well on VDD with one enable bit.
* 24 sets drawn at random over the ranges above.

The parameter object refuses an unknown well, park or enable, a group with no well, a name listed twice or taken by a net of the cell, a well or switch that serves no group, a divider with one side of 0 segments, zero fingers or segments, a size under the kit's minimum or off the 10 nm grid, and a set over the instance budget.

Limits
------

* The extraction is capacitive only (parasitics "c"), so it holds no wiring resistance.
* WB is a fixed share of VDD, so it moves with VDD.
* The park node is VDD in the committed set, so a parked group on WB has its gate 0.55 V above its well, and a parked group on WA has its gate on its well, near the C-V minimum. The park parameter also takes a well node.
* The gate poly of a 12 um finger is contacted at one end. Its resistance is not in the extraction, and it lowers the varactor's Q.
* WB's divider is a shared bias node of groups B, D and F, with a source resistance of about 16.7 kOhm. Its noise reaches their gates through the wells, which the phase-noise step counts with the gate resistors.

Commands
--------

From the project root, after ``make``:

.. code-block:: sh

   signoff run signoff/hbvco.toml --only drc,lvs,pex -v
   python3 -m pytest -q tests/test_varactor.py
