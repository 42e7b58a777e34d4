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

``make kvco-study`` runs ``python3 -m tankcells.kvco_study``, then ``python3 -m tankcells.kvco_doc``, which writes the report included below, then the sizing. The report writes ``design/varactor_ls.csv`` only when the study ran at every corner, since the sizing reads each of them. The parts of the study are these.

* Study. One transient for each VCTRL point from 0.2 to 1.0 V in 0.1 V steps, at codes 0 and 255 and on both sides of each group boundary (63 and 64, 127 and 128, 191 and 192), at the corners given by ``--corners`` (tt, ss and ff unless told), with their supply and temperature. The deck ``benches/kvco_study.sp`` holds the pair, capbank, varactor, ``biasdac`` and ``mirror`` netlists of signoff's last pex run, copied into ``build/kvco/cells`` when the study starts, the bondwire with its leads from ``benches/tank.spice`` and BIAS 4.
* Each run starts from the operating point at its VCTRL, where the gates are settled since they draw no DC current, and kicks the tank at 0.2 ns. The swing then moves the gates' mean, which settles with the gate time constant. The window opens three of the longest time constants after the kick, at 41 ns, and the frequency must not move by more than 0.5 MHz between its two halves. The peak-to-peak swing of the window's last five cycles must be at least half that of its first five, so a tank that dies in the window gives no frequency.
* Budget. Code 0 at 1.0 V with the varactor taken out at each corner, and with the capbank too at ss.
* Quality. The varactor alone and the tank with its tail at zero in .ac at ss, on the RF model and on the default model.
* Codes. Every BIAS code at code 0 and both VCTRL ends.
* Edge. The small-amplitude frequency against the .ac resonance, and the small-signal Kvco.
* Ramp. Code 0 at tt with VCTRL ramped at 0.8 V in 160 time constants.
* FM. The sensitivity of each following group and of WB at the code nearest 5.0 GHz, on the committed netlists, since the nudge needs the committed instance names.

Every deck selects the kit's RF model (``rfmode=1``) with ``alterparam`` and ``reset`` before its analysis, and runs KLU with ``reltol=1e-3``. Each cell's identical MOS lines are merged into one with ``m=`` (varactor note). A run whose folder already holds a finished run of the same deck is read back, so a study stopped part way goes on where it stopped. The CPU time of a point is in the CI budget note.

The pads, routes and buffers are not drawn yet. An ideal capacitor of 27 fF differential, the same at every corner, and an ideal resistor across the tank stand in for them. The resistor is 2208 ohm, the pads' worst-case substrate loss (4150 ohm differential at omega R C = 1 at 5 GHz) beside the two buffers' loss (2360 ohm a node at 5 GHz). With the extracted pair's 98 fF this makes the 125 fF of fixed capacitance that "High-band LC VCO and divide-by-2 on SG13G2", section Tank, gives for the pads, routes, buffer and pair.

The gate time constant is each group's resistor times its coupling and its varactor at full inversion, 13.4 ns for group A. ``tests/test_kvco_study.py`` holds it to a hand calculation and to a step of group A's gate bias in ngspice, which gives 13.3 ns.

Results
-------

The figures below come from ``python3 -m tankcells.kvco_study study budget --corners ss,ff`` and ``python3 -m tankcells.kvco_study quality`` at commit 20724c9, on the extracted cells of the pex run of that commit, with the RF model. The report below is rendered from those runs.

* The study ran at ss and ff only, 144 points. At about 7 CPU minutes a point, the tt points, the code table, the edge check, the ramp and the FM sensitivity (about 150 more points and a 2.2 us ramp) did not fit this change, and the report names each as not run. The figures of those parts on the default model, at the 1 um varactor, are in the history of this note.
* The 128 local slopes lie between 93 and 316 MHz/V. The lowest is at ss, code 255, 0.9 to 1.0 V, the highest at ff, code 0, 0.5 to 0.6 V.
* Two slopes fall under the specification's 100 MHz/V, both at ss and 0.9 to 1.0 V, 93 MHz/V at code 255 and 100 MHz/V (99.6 before rounding) at code 191. Four more lie under the aim of 110 MHz/V, at ss, codes 127 and 192, 0.9 to 1.0 V, and at ff, codes 191 and 255, 0.2 to 0.3 V. None passes the aim's 360 MHz/V. These are the study's misses.
* The band sits 11 to 27% high. Code 0 at 1.0 V at ss is at 6929.2 MHz and code 255 at 0.2 V at ff at 5036.2 MHz, against aims of 5460.7 MHz or more and 4532.0 MHz or less. The stand-in holds 27 fF where the capbank was sized for 450 to 585 fF, and the extracted varactor takes less of it than the earlier estimate (case V7). Kvco goes with f cubed, so each slope here reads 1.4 to 2.0 times what it would at the band's place, the most at the top. The tank's re-balance spends the freed capacitance and moves the band back.
* With the band this high the lowest slopes lie at the top of VCTRL at ss, where only the VDD-well groups A, C and E move, and at the bottom at ff.

Varactor and tank Q
-------------------

From ``python3 -m tankcells.kvco_study quality`` at ss and 4.6 GHz, differential. The full tables are in the report below.

========================================  ====================  ====================
Figure                                    RF model              Default model
========================================  ====================  ====================
varactor Q, extracted, 0.2 to 1.0 V       27.9 to 36.0          28.6 to 38.2
varactor Q at 0.2 V, code 0, extracted    34.2                  34.9
varactor Q at 1.0 V, code 0, extracted    30.7                  28.6
varactor loss, extracted                  0.20 to 0.26 mS       0.18 to 0.19 mS
tank loaded Q, code 0, 0.2 and 1.0 V      19.4 and 19.8         21.7 and 21.4
tank loaded Q, code 255, 0.2 and 1.0 V    15.9 and 15.8         16.2 and 15.9
========================================  ====================  ====================

* Every point of the extracted varactor holds a Q of 20 or more on the RF model, its least 27.9 at 0.7 V with every group following. The landed 1 um varactor gave 2.6 to 5.3 and up to 2.12 mS in the same .ac on its extracted cell.
* The varactor's loss is 0.20 to 0.26 mS, a tenth of the tank's 2.26 mS budget at ss and 4.6 GHz at 0.226 mS. The points at 0.2 V and at 0.5 to 0.7 V exceed that tenth by up to 0.03 mS.
* The committed netlist gives 29.8 to 41.0 on the RF model, 10 to 32% above the extracted cell, and 20 to 25% more capacitance, since the model's fringe term at its default ``pre_layout=1`` counts on every finger line (case V6).
* The tank's Q is the resonance over the half-power width of its impedance with the tail at zero, so the pair's off capacitance and loss count. At code 255 and 0.2 V it is 15.9, and the peak impedance over omega L gives 15.95 (411.2 ohm at 4827.3 MHz over 0.85 nH), within 0.2%. ``tests/test_kvco_study.py`` holds the two to 3% on the committed cells.

Device voltages
---------------

At BIAS 4 the largest voltage of any device is the gate-to-well voltage of the VDD-well groups at ff and VCTRL 0.2 V, 1.646 V, within the 1.65 V of the SG13G2 Process Specification, section 2.1, by 4 mV. The pair reaches 1.52 V gate to source at ss and the capbank switches 1.35 V at ff.

=====  ===========  ==============================  ==============================
Corner VCTRL (V)    Gate below its well, worst (V)  Gate above its well, worst (V)
=====  ===========  ==============================  ==============================
ss     0.2          1.56                            1.21
ss     1.0          0.79                            1.20
ff     0.2          1.65                            1.23
ff     1.0          0.87                            1.24
=====  ===========  ==============================  ==============================

Each is the worst over the studied codes at that end, all at code 0, from the study's gate measures over the whole run.

Band ends
---------

From the study and its budget runs, on the extracted cells with the RF model.

====================================  ==============
Code 0 at 1.0 V, ss                   Value
====================================  ==============
frequency                             6929.2 MHz
tank capacitance                      620.7 fF
allowed for the aim of 5460.7 MHz     999.4 fF
varactor                              223.5 fF
capbank                               271.1 fF
pair, stand-in and leads              126.1 fF
====================================  ==============

* The pair, the stand-in and the leads come to 126.1 fF, against the 506 fF that the earlier stand-in held at ss. The top has 378.7 fF to spare against its aim.
* The varactor takes 223.5 fF at code 0 and 1.0 V, 96 fF more than the 1 um varactor's 127.3 fF. Its large-signal range from 0.2 to 1.0 V is 36.2 fF at code 0 and 65.0 fF at code 255 at ss.
* Code 255 at 0.2 V at ff is at 5036.2 MHz, 504 MHz above its aim of 4532.0 MHz, so coverage_bottom fails until the re-balance adds capacitance at both ends.
* The sizing still reads the varactor table of the earlier study on the default model, since this study did not run at tt. The re-balance takes the new table.

Attempts
--------

The earlier search ran a scratch deck outside the repository on the default model, with the committed pair, capbank and bias netlists, ideal well sources and ideal bias switches, at codes 0 and 255 (the last trial also at 63 and 192), 28 ns runs with the window from 18 ns. Trials 1 to 3 ran at tt, ss and ff, trials 4 to 7 at ss and ff. Trial 8 is this change.

=====  ==============================================================  ==================
Trial  Change                                                          Kvco (MHz/V)
=====  ==============================================================  ==================
1      wells at VDD and 0.2 V under, six groups of 6 to 12 um          25 to 364
2      WB 0.45 V under VDD, switched share cut                         61 to 256
3      WB 0.5 V under, WA groups larger, couplings 3 times the gate    88 to 284
4      WB 0.6 V under                                                  84 to 270
5      couplings 4 times the gate                                      101 to 270
6      every group 1.3 times larger                                    132 to 343
7      switched share cut to fit f cubed, the 1 um sizes               118 to 363
8      RF model, 0.15 um in 2 um fingers, gate areas of trial 7,       93 to 316
       couplings 1.24 times wider in side, extracted cells
=====  ==============================================================  ==================

Trial 8 first ran with the committed varactor netlist and the other cells extracted, at ss and codes 0 and 255, from ``build/scratch`` runs that we stopped after 15 points to free the cores for the study. Those points read 6419 to 6661 MHz at code 0 and 161 to 359 MHz/V, since the committed netlist carries about 70 fF more varactor (case V6). We did not search further. Each point costs about 7 CPU minutes, and the band's place, which sets every slope through f cubed, moves with the re-balance that follows, so group shares tuned now would be tuned to the wrong band.

FM terms
--------

The FM sensitivity of each following group and of WB did not run on this design. The figures at the 1 um varactor are in the history of this note, and the phase-noise step takes them again.

Limits
------

* The study ran at ss and ff. The tt points, the code table, the edge check and the ramp did not run on the RF model (Results).
* The stand-in for the pads, routes and buffers is ideal, the same at every corner, and sets the amplitude through its loss.
* The band sits 11 to 27% high until the re-balance, so the slopes here carry f cubed of the wrong band.
* The study runs at ``reltol=1e-3``, where a 12 ns run moved by 0.35 MHz against ``1e-4``, about 2% of a 0.1 V step.
* The crossings of process, supply and temperature are not run.
* The kvco bench on the extracted block comes in build step 6, and the kvco row stays on ``signoff/pending``.

Report
------

.. include:: kvco_study.rst
