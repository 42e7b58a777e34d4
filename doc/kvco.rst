Kvco note
=========

Design
------

The varactor is six AC-coupled groups of sg13_lv_pmos on two wells (varactor note). WA is VDD. WB is a divided well 0.55 V under VDD at 1.2 V. A group's slope lies where its gate swings through the C-V transition, about 0.35 V under its well, so the WA groups give their slope at the top of VCTRL and the WB groups at the bottom. Each group's large coupling lets the tank swing spread its slope over about 0.5 V either side.

The capbank MSBs set how many groups follow VCTRL. A group that does not follow is parked with its gate bias on VDD.

=========  ==============  ================  ===================
CAP[7:6]   Codes           Following groups  Parked groups
=========  ==============  ================  ===================
00         0 to 63         A, B              C, D, E, F
01         64 to 127       A, B, C, D        E, F
10         128 to 191      A, B, E, F        C, D
11         192 to 255      all six           none
=========  ==============  ================  ===================

Groups C and D add about a third of the switched slope and E and F two thirds, so each setting's slope rises with the code roughly as f cubed falls. Within a setting Kvco still falls by about 1.2 from its first code to its last.

Study
-----

``make kvco-study`` runs ``python3 -m tankcells.kvco_study``, then ``python3 -m tankcells.kvco_doc``, which writes the report included below and ``design/varactor_ls.csv``, then the sizing. The parts of the study are these.

* Study. One transient for each VCTRL point from 0.2 to 1.0 V in 0.1 V steps, at codes 0 and 255 and on both sides of each group boundary (63 and 64, 127 and 128, 191 and 192), at tt, ss and ff with their supply and temperature. The deck ``benches/kvco_study.sp`` holds the committed pair, capbank, varactor, ``biasdac`` and ``mirror`` netlists, the bondwire with its leads from ``benches/tank.spice`` and BIAS 4.
* Each run starts from the operating point at its VCTRL, where the gates are settled since they draw no DC current, and kicks the tank at 0.2 ns. The swing then moves the gates' mean, which settles with the gate time constant. The window opens three of the longest time constants after the kick, at 29 ns, and the frequency must not move by more than 0.5 MHz between its two halves. The peak-to-peak swing of the window's last five cycles must be at least half that of its first five, so a tank that dies in the window gives no frequency.
* Ramp. Code 0 at tt with VCTRL ramped at 0.8 V in 160 time constants.
* Edge. The small-amplitude frequency against the .ac resonance, and the small-signal Kvco.
* Codes. Every BIAS code at code 0 and both VCTRL ends.
* Budget and extracted. The band ends with each cell taken out of the deck, at both parasitic estimates, and the band ends on the netlists of signoff's last pex run.
* FM. The sensitivity of each following group and of WB at the code nearest 5.0 GHz.

The pads, routing, buffers and divider are not drawn yet. An ideal capacitor from each tank node to VSS and an ideal resistor across the tank stand in for them, at the high parasitic estimate less the pair's 98 fF, moved by the sizing's factor for other capacitance at each corner, with the corner's loaded Q at 5 GHz.

The gate time constant is each group's resistor times its coupling and its varactor at full inversion, 9.4 ns for group A. ``tests/test_kvco_study.py`` holds it to a hand calculation and to a step of group A's gate bias in ngspice, which gives 9.23 ns.

Results
-------

The figures below come from ``make kvco-study`` run again on the committed netlists with the rppd DAC reference of the bias note, whose tail at BIAS 4 is 3.66 mA at every corner (3.55 to 3.73 mA before). The decks run every MOS on the kit's default quasi-static model (``rfmode=0``), so none of them sees the varactor's channel and gate resistance (finding 30, open).

* Every one of the 192 local slopes of the study lies between 121 and 358 MHz/V, inside the aim of 110 to 360 MHz/V. The lowest is at ff, code 63, 0.2 to 0.3 V, the highest at ff, code 0, 0.6 to 0.7 V. There is no miss to list.
* The ramp and the steps agree within 1.9% at every step.
* The small-amplitude frequency lies 0.21% above the .ac resonance. The small-signal mean Kvco at code 0 at tt, 463.8 MHz/V, is 1.66 times the large-signal mean of 278.6 MHz/V, both positive. (f/2C) dC/dV from the .ac capacitance gives the small-signal figure within 0.1%.
* At BIAS 4 the largest voltage of any device is the gate-to-well voltage of the WA groups at ff and VCTRL 0.2 V, 1.573 V, within the 1.65 V of the SG13G2 Process Specification, section 2.1. The pair reaches 1.410 V and the capbank switches 1.292 V.
* At the band top the highest BIAS code within the rating is 6 at tt, 7 at ss and 5 at ff, from the worst of the pair, the varactor gates and the capbank switches at VCTRL 0.2 and 1.0 V. With the earlier tail ff reached 6. The DAC's BIAS 6 and 7 give 2 to 3% more tail at ff than the earlier mirror legs, and BIAS 6 reaches 1.68 V there.

Budget
------

On the committed netlists the band top at ss reaches 5760 MHz, far above the aim of 5460.7 MHz. The schematic netlists hold no wiring, and the extracted cells tell another story. With every cell taken from signoff's pex run on the cells of commit 514bfc6, at the high parasitic estimate:

===================================  ==============
Code 0 at 1.0 V, ss                  Extracted
===================================  ==============
frequency                            5349.0 MHz
tank capacitance                     1041.5 fF
allowed for the aim of 5460.7 MHz    999.4 fF
varactor                             127.3 fF
capbank                              294.1 fF
pair, stand-in and leads             620.2 fF
===================================  ==============

coverage_top falls short. Code 0 at 1.0 V at ss reaches 5349.0 MHz, 31 MHz under the specification's 5380 MHz and 112 MHz under the aim with the model margin, 42 fF too much capacitance. The band bottom is far inside its aim at 4352.1 MHz at ff. With the earlier tail the same run gave 5352.8 and 4351.3 MHz at commit 5ee85c8. The sizing assumed 60 fF of varactor at code 0, while the study measures 116.3 fF at tt on the committed netlist and 127.3 fF at ss on the extracted cell. The sizing keeps the 60 fF, since the measured figure leaves no padding at the high estimate and the sizing refuses that (case V3, a listed miss).

The extracted tank also has less Kvco. Its mean from 0.2 to 1.0 V is 216.3 MHz/V at code 0 at ss against 270.5 on the committed netlists, and 197.2 against 223.9 at code 255 at ff. The step of 0.9 to 1.0 V at code 0 at ss read 142 MHz/V extracted against 172 on the committed netlists in the run at commit 5ee85c8 (167 on the committed netlists now, the extracted step not run again).

Attempts
--------

The search ran a scratch deck outside the repository, with the committed pair, capbank and bias netlists, ideal well sources and ideal bias switches, at codes 0 and 255 (the last trial also at 63 and 192), 28 ns runs with the window from 18 ns. Trials 1 to 3 ran at tt, ss and ff, trials 4 to 7 at ss and ff. The lowest and highest local Kvco of each trial:

=====  ==============================================================  ==================
Trial  Change                                                          Kvco (MHz/V)
=====  ==============================================================  ==================
1      wells at VDD and 0.2 V under, six groups of 6 to 12 um          25 to 364
2      WB 0.45 V under VDD, switched share cut                         61 to 256
3      WB 0.5 V under, WA groups larger, couplings 3 times the gate    88 to 284
4      WB 0.6 V under                                                  84 to 270
5      couplings 4 times the gate                                      101 to 270
6      every group 1.3 times larger                                    132 to 343
7      switched share cut to fit f cubed, the drawn sizes              118 to 363
=====  ==============================================================  ==================

The budget had three recorded attempts, each on the extracted cells at ss, code 0, 1.0 V, at the high parasitic estimate.

=======  =======================================================================  ===========  =================
Attempt  Change                                                                   Code 0 (MHz) Top step (MHz/V)
=======  =======================================================================  ===========  =================
1        the drawn varactor, capbank unit of 1.95 um                              5345.3       not run
2        capbank sized from the measured varactor range, unit of 1.92 um          5352.8       142
3a       groups C to F taken out of the extracted netlist at code 0               5449.9       not run
3b       group A's fingers 30% narrower in the extracted netlist                  5387.5       92
=======  =======================================================================  ===========  =================

* Attempt 2 moves the capbank's off state by about 3 fF. Most of it is the switch node in series with each unit, which the range does not change.
* Attempt 3a is the most that switching the low-code groups out instead of parking them could give, 37 fF, still 4 fF short of the aim. It needs a switch in series with each group's coupling, whose loss and off capacitance are not in this figure.
* Attempt 3b meets the limit but not the aim, and its top step at ss falls under 100 MHz/V.

The next attempt switches the low-code groups out of the tank and re-centres the groups' shares on the extracted tank, whose Kvco is 10 to 20% lower. The pad size is the other lever, since the stand-in at the high estimate holds 506 fF at ss.

FM terms
--------

At the code nearest 5.0 GHz, code 120 at tt, groups A to D follow VCTRL. Each group has one gate resistor on each side.

=====  =================  =================  =====================================
Group  Gate resistor      Sensitivity        Shared bias node
=====  =================  =================  =====================================
A      6.2 kOhm           207.2 MHz/V        VCTRL, with B
B      12.3 kOhm          57.6 MHz/V         VCTRL, with A, and well WB
C      36.7 kOhm          30.9 MHz/V         V6 behind the transmission gate, with D
D      48.9 kOhm          8.5 MHz/V          V6, with C, and well WB
=====  =================  =================  =====================================

WB moves the frequency by -45.3 MHz/V through the wells of B, D and F. Its divider has about 16.7 kOhm of source resistance, and its decoupling filters nothing at 1 MHz.

Limits
------

* Every study figure but the extracted band ends comes from the committed schematic netlists. The kvco bench on the extracted block comes in build step 6, and the kvco row stays on ``signoff/pending``.
* The stand-in for the pads, routing, buffers and divider is ideal and sets the amplitude through its loss.
* The crossings of process, supply and temperature are not run.
* The gate poly resistance of the varactor fingers is not in the netlists.
* The band bottom at the low parasitic estimate ran on the committed netlists only, where it misses the aim at 4691 MHz. The extracted cells add about 120 fF there, which is not run.

Report
------

.. include:: kvco_study.rst
