hbvco design note
=================

Design
------

``hbvco`` is the high-band LC VCO and divide-by-2 of the LO chain. An NMOS-only cross-coupled pair drives a tank whose inductor is a bondwire between the two tank pads. Coarse tuning is an 8-bit cap_cmim bank, fine tuning is a set of AC-coupled sg13_lv_pmos varactor groups, and a 3-bit rppd DAC sets the tail mirror. The TANKP buffer clocks the divider and the TANKN buffer drives an identical dummy load.

Ports
-----

============  =========  ==========================================================
Pin           Direction  Function
============  =========  ==========================================================
TANKP, TANKN  inout      tank nodes at the two bond pads
VCTRL         input      varactor control, 0.2 to 1.0 V
CAP[7:0]      input      capbank code, CMOS levels, 1 adds the unit to the tank
BIAS[2:0]     input      bias code, CMOS levels, nominal 4, 0 turns the core off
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
capbank    8-bit cap_cmim array with NMOS switches and padding               not drawn
varactor   AC-coupled sg13_lv_pmos groups                                    not drawn
biasdac    3-bit rppd DAC with switches                                      not drawn
mirror     tail current mirror                                               not drawn
div2       buffers, TSPC divide-by-2, retiming latch, output driver          not drawn
hbvco      the block with pads and routing                                   not drawn
=========  ================================================================  ===========

The pair cell's ports are TANKP, TANKN, TAIL and VSS. Its devices and the width per device come from ``tankcells.sizing`` (see the sizing report).

Rules for the parts still to come
---------------------------------

These come from the second review of the plan. Each is to be met when its part is built, and until then the part's rows stay open on the pending list.

* Divider in the block. The coverage transients at both band ends and every corner also count DIV edges against tank edges, and a row of our own holds the ratio to 1.99 to 2.01. A divider that drops edges above 5.38 GHz would otherwise go unseen, since ``div2`` alone is only driven at 5.38 GHz.
* Divider output levels. The divider bench loads DIV with the 50 fF above and prints the output high and low levels, held by a row of our own at every corner. Edge timing alone gives a ratio of 2 and a duty cycle near 50% even when DIV never reaches CMOS levels.
* Device voltages. The start-up bench prints the largest gate-drain, gate-source and drain-source voltage of each core device at BIAS 4 and BIAS 7, and a row of our own holds them to the kit's rating for the 1.2 V devices. The stand-in simulation in the pair stress note shows the case. The bias spread and the pair's gate coupling are settled against it with the bias DAC and mirror.
* Tank leads. The pad-to-bank loop inductance is taken from the drawn route and placed in series with the bondwire in the sizing and in every ``hbvco`` bench, before the padding is trimmed. Until the route exists the sizing carries an estimate.
