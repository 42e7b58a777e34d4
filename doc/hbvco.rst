hbvco design note
=================

Design
------

``hbvco`` is the high-band LC VCO and divide-by-2 of the LO chain. An NMOS-only cross-coupled pair drives a tank whose inductor is a bondwire between the two tank pads. Coarse tuning is an 8-bit cap_cmim bank, fine tuning is a set of AC-coupled sg13_lv_pmos varactor groups. The tail is a fixed-ratio mirror of a beta-multiplier reference, whose source resistor is a 3-bit rppd conductance DAC that BIAS sets for amplitude calibration. The TANKP buffer clocks the divider and the TANKN buffer drives an identical dummy load.

Ports
-----

============  =========  ==========================================================
Pin           Direction  Function
============  =========  ==========================================================
TANKP, TANKN  inout      tank nodes at the two bond pads
VCTRL         input      varactor control, 0.2 to 1.0 V
CAP[7:0]      input      capbank code, CMOS levels, 1 adds the unit to the tank
EN            input      enable, CMOS levels, low turns the bias reference, the tail, the buffers and the divider off and holds DIV low
BIAS[2:0]     input      amplitude calibration code, CMOS levels, nominal 4 (100b), reference conductance 6.5 + BIAS units
DIV           output     divide-by-2 output, CMOS levels into at most 50 fF
VDD           supply     1.2 V for bias, varactor wells, buffers and divider
VSS           ground     substrate, tail and guard rings
============  =========  ==========================================================

The 50 fF at DIV stands for the next stage's input and its wiring. The divider is sized and benched with it.

Cells
-----

=========  ================================================================  ===========
Cell       Contents                                                          State
=========  ================================================================  ===========
xcpair     cross-coupled pair, ABBA common centroid, dummies, p+ guard ring  drawn
capbank    8-bit cap_cmim array with NMOS switches and padding               drawn
varactor   AC-coupled sg13_lv_pmos groups on two wells, MSB bias switches    drawn
biasdac    beta-multiplier reference on an rppd DAC, start-up, EN switches  drawn
mirror     16 tail fingers at a fixed ratio, EN drain switch, dummies        drawn
div2       buffers, TSPC divide-by-2, retiming latch, output driver          not drawn
hbvco      the block with pads and routing                                   not drawn
=========  ================================================================  ===========

Cross-coupled pair
------------------

``xcpair`` holds the two pair transistors as four units in one row, A B B A, with a one-finger dummy at each end and a closed p+ ring around all of it. A drains to TANKP with its gate on TANKN, and B the other way round. The two A units and the two B units share one centroid.

===========  ======  =======================================================
Port         Layer   Function
===========  ======  =======================================================
TANKP        Metal3  drains of A, gates of B
TANKN        Metal3  drains of B, gates of A
TAIL         Metal2  all sources, to the tail mirror
VSS          Metal1  guard ring, dummies and substrate
===========  ======  =======================================================

The sizing report gives the width per transistor. It is drawn in fingers of 4.6 um at L = 0.13 um, half of each transistor in each of its units. Each unit joins its sources on a Metal2 plate that runs down into the TAIL rail, and its drains on a Metal2 band with a stub up to its tank rail. A poly bar over the finger ends joins the gates, and a narrow Metal2 stub takes them to the other rail.

Rail widths follow the largest tail current in the sizing's tail table, BIAS 7 at any locked corner, at the Metal2 and Metal3 current density of the SG13G2 Process Specification, section 2.15. TAIL carries the whole tail current, each tank rail half of it and each drain stub a quarter.

Each source and drain strip of Metal1 is 0.25 um wide and meets its vias over less than half the finger, so about 55% of the strip current runs in Metal1. A hand calculation for a tail of 4.2 mA gave about 0.2 mA a strip. Scaled by the tail table, that is about 0.17 mA at BIAS 4 (3.66 mA) and 0.25 mA at the largest tail (5.34 mA), under the 0.36 mA that section allows on a narrow Metal1 line. The wider fingers of this pair were not part of that calculation.

The signed-off pair netlist has 6 devices. Magic extracts one instance a finger, 26 in all.

Capbank
-------

``capbank`` is drawn and signed off alone, and its note gives its layout, capacitance, Q and monotonicity at the three corners.

Bias
----

``biasdac`` and ``mirror`` are drawn and signed off alone. ``biasdac`` places the library's rppd DAC primitive, cell ``rdac``. The bias note gives the reference, the DAC, the tail at each code and corner, the settling after EN and after a BIAS step, and the pair's swing and voltages with the real tail.

Rules for the parts still to come
---------------------------------

These come from the second review of the plan. Each is to be met when its part is built, and until then the part's rows stay open on the pending list.

* Divider in the block. The coverage transients at both band ends and every corner also count DIV edges against tank edges, and a row of our own holds the ratio to 1.99 to 2.01. A divider that drops edges above 5.38 GHz would otherwise go unseen, since ``div2`` alone is only driven at 5.38 GHz.
* Divider output levels. The divider bench loads DIV with the 50 fF above and prints the output high and low levels, held by a row of our own at every corner. Edge timing alone gives a ratio of 2 and a duty cycle near 50% even when DIV never reaches CMOS levels.
* Device voltages. The block's stress bench prints the largest gate-drain, gate-source and drain-source voltage of the pair, the varactor gates and the off capbank switches at BIAS 4, code 0, VCTRL 1.0 and 0.2 V, and a row of our own holds them to the kit's rating for the 1.2 V devices. The bias note gives the pair's voltages with the real tail on the stand-in tank, and its code table limits the higher codes.
* Tank leads. The pad-to-bank loop inductance is taken from the drawn route and placed in series with the bondwire in the sizing and in every ``hbvco`` bench, before the padding is trimmed. Until the route exists the sizing carries an estimate.
