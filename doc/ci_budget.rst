CI budget
=========

We budget CI by wall-clock phases on an 8-core machine, since signoff runs the planted faults after everything else. This note holds what we measured with the pair alone and what we expect of the block.

Machine
-------

All figures come from one machine with 8 cores (``nproc`` gives 8, AMD EPYC) and 24 GiB. It is shared, so single runs spread by 15 to 30%.

Start-up transient of the pair
------------------------------

One 100 ns start-up transient at tt at 1 ps steps of ``benches/pair_startup.sp``, the pair with the bondwire model, ideal capacitors in place of capbank and varactor and an ideal tail source. One ngspice thread.

=====================================  =============  ======================  ===========
Pair netlist                           MOS instances  CPU, median of 3 (s)    Peak memory
=====================================  =============  ======================  ===========
committed, ``netlist/xcpair.spice``    6              10.1                    32 MB
extracted by ``signoff extract``       26             39.0                    32 MB
=====================================  =============  ======================  ===========

Commands, from the project root, each run three times under ``/usr/bin/time -v``:

* committed netlist: ``make pair-startup``
* extracted netlist: ``signoff extract signoff/hbvco.toml xcpair``, then the same deck with ``netlist/xcpair.spice`` replaced by ``build/extracted/xcpair.spice``

Magic keeps one instance for each gate finger, so the extracted pair has 24 pair instances and 2 dummies, and the transient costs about 1.5 s of CPU for each instance. A later single run of each gave 13.5 s and 51.7 s, which shows the spread of the machine.

Capbank
-------

Magic extracts the capbank with 46 MOS instances (30 switch fingers and 16 inverter devices), 514 cap_cmim, 118 shorted dummy cap_cmim and 90 rppd segments, against a budget of 50 MOS instances. Its monotonicity bench runs 256 one-point .ac analyses in one ngspice run. One run with mismatch, run three times again from a sample's run folder of ``signoff run`` while a CI run shared the machine, took 10.7 to 11.1 s of user and 5.0 to 5.8 s of system time on one thread, and 46 MB. The row's 40 samples are about 650 s of CPU, which signoff spreads over the cores.

Bias cells
----------

Magic extracts 24 MOS instances from ``biasdac`` and 22 from ``mirror``, 46 together against a budget of 50, and 15 rppd segments from the DAC. One run of the bias bench on the extracted cells (eight operating points and an 80 ns transient at 10 ps steps), run three times again from a copy of the ss run folder of the signoff run in the bias note, with the kit's ``.spiceinit``, took 4.1 to 4.3 s of user time on one thread and 35 MB, while the Kvco study shared the machine. The six runs of the bias rows (three corners, two TAIL voltages) come to about 25 s of CPU.

Stand-in start-up deck
----------------------

The start-up deck with the committed pair, ``biasdac`` and ``mirror`` netlists (6 + 36 + 11 devices, 14 of them rppd) runs 100 ns at 1 ps steps. One run at tt took 58 to 67 s of user time in two runs while other work shared the machine. ``tests/test_pair_startup.py`` runs six such decks and six with an ideal tail, which take about 2 minutes of wall time on 8 cores. The code table, ``python3 -m tankcells.codes``, runs 48 of them outside CI. For the code table in the repository it took 2445 s of user time and 12.0 minutes of wall time on 4 jobs, while the Kvco study shared the machine.

Varactor
--------

Magic extracts 348 MOS instances from ``varactor`` (338 varactor fingers of 2 um and ten switch and inverter devices), 13 cap_cmim and 63 rppd segments. The decks merge identical lines into one with ``m=`` (varactor note), which leaves 36 MOS lines of the extracted cell and 22 of the committed one, against the budget of 24 simulated lines. The extracted lines stay apart where Magic gives a row's outer fingers other drain and source areas. The cell adds no bench to CI. Its drc, lvs and pex run with the other cells.

Kvco study
----------

The study runs outside CI, on the extracted cells with identical MOS fingers merged (10 pair, 34 capbank, 36 varactor, 21 ``biasdac`` and 8 ``mirror`` lines), the kit's RF model and ``.options klu``. One point runs 51.1 ns at 1 ps steps, since the window opens three of group A's 13.4 ns time constants after the kick.

* CPU. The ss point at code 0 and 1.0 V, run again from its study folder under ``farm-bench -n 1``, took 489 s of CPU and 3342 MiB at its peak on one thread, while the code table shared the machine. A 12 ns run of the same point took 96.5 s of CPU with KLU and 528.1 s with ngspice's default solver, both while the study shared the machine. The frequency of its window from 6 to 12 ns was 6930.027 MHz in both, within 0.001 MHz, so every study deck uses KLU. With ``reltol=1e-4`` in place of the study's ``1e-3`` the same run took 219 s, and the frequency moved by 0.35 MHz.
* The RF model costs most of it, the varactor's the most. The same 12 ns run took 32 s with every device on the default model and 88 s with only the varactor on the default model, against 219 s with every device on the RF model, all at ``reltol=1e-4``.
* Memory. Each run keeps every node's wave, so 7 runs side by side fill most of the 24 GiB.
* Wall time. The study part at ss and ff, 144 points on 7 jobs, took 2 hours 20 minutes of wall time while other work shared the eighth core, about 6.8 minutes of wall time a point.

This landing's CI
-----------------

``bash .ci/run`` on a fresh clone of c6af1b0, with an empty HOME, took 182 s of wall time. The signoff phases, as it printed them:

==========  ============
Check       Wall (s)
==========  ============
lock        0
rebuilt     0
lvs         1
pex         1
drc         6
spec        94
faults      8
==========  ============

Install and build took 2 s. pytest took 77 s, most of it the twelve start-up transients of ``tests/test_pair_startup.py``. The spec phase is the capbank's 40 mismatch samples and the six runs of the bias bench.

Estimate for the block
----------------------

These are estimates from the pair's figures, not measurements. They scale the transient cost by the count of MOS instances, which the plan's own example (51 s for 29 instances against 12 minutes for 1275) supports to within a factor of about 2.

* The block should stay near 200 MOS instances after extraction. At 1.5 s per instance, one 100 ns start-up transient costs about 5 minutes of CPU, and the 510 MIM units add linear elements on top.
* Spec at three corners. Start-up runs twice a corner (about 30 minutes of CPU), coverage runs two short transients a corner (about 20 ns each, 6 minutes) and the 256-code capacitance in .ac, Kvco ramps of 40 ns or more at codes 0 and 255 and at each group boundary (about 60 minutes). Spread over 8 cores this is 12 to 14 minutes of wall time, against the 14 minutes budgeted.
* Mismatch rows. 40 samples of ``div2`` over 32 input periods are short. The capbank's 40 samples take about 650 s of CPU, measured above, most of it in the 256 .ac analyses of each run.
* Faults on one core each. ``narrowed_pair`` re-extracts and runs start-up at three corners, about 15 minutes, which is the whole fault budget. ``capbank_msb_open`` with coverage takes about 6 minutes. Start-up is therefore the bench to shorten first, by a shorter run at the corners where the pair starts early.
* DRC, LVS and PEX of every cell. The pair and the capbank take 8 s together, the capbank's 632 MIM units included, well under the 2 to 3 minutes that we had expected for 256 units.

A machine with 2 cores would take the spec phase alone past 40 minutes, so the 60-minute limit holds only on 8 cores. The figures are measured again on the block in build step 8.
