Pair device voltages at start-up
================================

This note records the first runs of the stand-in start-up deck, with an ideal
tail source, a 0.8 nH tank and the 48 um pair, as the deck stood at commit
503faae. The deck now takes its tail from ``biasdac`` and ``mirror``, its tank
from the block parameters and a 60 um pair, and the bias note gives its
results. The figures and commands below apply to the deck at 503faae
(``git show 503faae:benches/pair_startup.sp``), and we did not run them again.

Design
------

The cross-coupled pair ``xcpair`` has four units of 24 um in 6 fingers at
L = 0.13 um, two units for each transistor, and two shorted dummies. Each
transistor has its gate on one tank node and its drain on the other, and both
tank nodes swing about the centre-tap supply. So the gate-drain voltage of a
pair transistor is the differential tank voltage, and its gate-source and
drain-source voltages reach the upper tank peak less the tail voltage.

We simulate the pair in the start-up bench ``benches/pair_startup.sp``, with
the committed pair netlist and stand-in parts that belong to the bench.

- The bondwire is 0.4 nH and 0.335 ohm in series on each side, from the tank
  node to an ideal centre tap at the corner supply.
- One ideal differential capacitor of 1.18 pF stands in for capbank and
  varactor. With the pair's own capacitance of about 0.09 pF it puts the tank
  at 5.0 GHz at tt.
- An ideal tail current source steps from 0 to the corner's tail current at
  1 ns, in 10 ps.
- A current pulse of 1e-16 C into TANKP at the step kicks the tank by about
  0.1 mV differential.

The extracted block, the real mirror and the loss of capbank and varactor are
not in these runs. The stand-in tank's parallel loss is the bondwire's 942 ohm
alone, where the plan, High-band LC VCO and divide-by-2 on SG13G2, section
Loss, gain and amplitude, expects a loaded tank of 450 to 550 ohm. We therefore run every corner twice,
once with the stand-in tank and once with an ideal resistor across it that
brings the parallel loss to that section's value for the corner.

Bench
-----

The transient runs 100 ns with a time step and maximum step of 1 ps, about
200 points per period, with trapezoidal integration and ``reltol=1e-4``.

- Halving the step to 0.5 ps moves t90 and the amplitude by less than 0.1% and
  doubles the CPU time.
- With the default ``reltol=1e-3`` the amplitude comes out 0.3% higher at
  either step. ``reltol=1e-4`` costs no more CPU time at 1 ps.
- Gear integration adds about a quarter to the CPU time and moves no figure by
  more than 1%.

The bench prints these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``t90_ns``
     - first time the differential voltage reaches 90% of ``amplitude_v``,
       from the midpoint of the BIAS step. 100, the run length, when
       ``amplitude_v`` is under 0.5 V
   * - ``amplitude_v``
     - largest differential voltage over 80 to 100 ns
   * - ``swing_se_v``
     - smallest of the four excursions from the centre tap over 80 to 100 ns,
       up and down on each side
   * - ``core_ma``
     - mean current from the centre-tap supply over 80 to 100 ns
   * - ``vgd_max_v``, ``vgs_max_v``, ``vds_max_v``
     - largest magnitude over the whole run, the worse of the two
       transistors. Each tank node is the gate of one and the drain of the
       other, so vgs and vds share one figure
   * - ``freq_ghz``
     - frequency from 50 periods after 80 ns, printed only when oscillating

Corners
-------

.. list-table::
   :header-rows: 1

   * - Run
     - MOS
     - Supply (V)
     - Temperature (C)
     - Tail (mA)
   * - tt, code 4
     - tt
     - 1.20
     - 27
     - 4.2
   * - ss, code 4
     - ss
     - 1.14
     - 85
     - 3.1
   * - ff, code 4
     - ff
     - 1.26
     - -40
     - 5.7
   * - ff, code 7
     - ff
     - 1.26
     - -40
     - 9.975

Code 7 carries 7/4 of the code 4 tail current.

Ratings
-------

The SG13G2 Process Specification (Rev. 1.2), section 2.1 NMOS, states VGS of
1.65 V at most, at 125 C, and a short-channel drain breakdown BVDSS of 2.0 V
minimum (10 x 0.13 um, VGS = 0). We hold both vgs and vgd to the 1.65 V, since
both lie across the gate oxide, and vds to the 2.0 V.

Results
-------

Stand-in tank, 942 ohm:

.. list-table::
   :header-rows: 1

   * - Run
     - Amplitude (V)
     - Swing per side (V)
     - Core (mA)
     - vgd max (V)
     - vgs max (V)
     - vds max (V)
     - Tail min (V)
     - t90 (ns)
     - f (GHz)
   * - tt, code 4
     - 2.46
     - 1.30
     - 4.20
     - 2.46
     - 2.50
     - 2.50
     - -0.14
     - 8.6
     - 5.00
   * - ss, code 4
     - 1.84
     - 0.92
     - 3.10
     - 1.84
     - 1.87
     - 1.87
     - 0.14
     - 9.8
     - 5.01
   * - ff, code 4
     - 3.31
     - 1.76
     - 5.70
     - 3.31
     - 3.36
     - 3.36
     - -0.53
     - 7.7
     - 4.98
   * - ff, code 7
     - 4.46
     - 2.21
     - 8.53
     - 4.46
     - 4.49
     - 4.49
     - -0.98
     - 4.5
     - 4.97

Loaded tank, 500 ohm at tt, 450 at ss, 550 at ff:

.. list-table::
   :header-rows: 1

   * - Run
     - Amplitude (V)
     - Swing per side (V)
     - Core (mA)
     - vgd max (V)
     - vgs max (V)
     - vds max (V)
     - Tail min (V)
     - t90 (ns)
     - f (GHz)
   * - tt, code 4
     - 1.33
     - 0.66
     - 4.20
     - 1.33
     - 1.38
     - 1.38
     - 0.43
     - 6.8
     - 5.03
   * - ss, code 4
     - 0.89
     - 0.44
     - 3.10
     - 0.89
     - 0.98
     - 0.98
     - 0.38
     - 8.7
     - 5.05
   * - ff, code 4
     - 1.97
     - 0.99
     - 5.70
     - 1.97
     - 2.01
     - 2.01
     - 0.21
     - 5.9
     - 5.00
   * - ff, code 7
     - 3.42
     - 1.84
     - 9.98
     - 3.42
     - 3.50
     - 3.50
     - -0.66
     - 5.0
     - 4.98

At tt the pair starts, settles in the current-limited regime and draws the
tail current from the centre tap. The per-side swing is about half the
differential amplitude.

The deck first took vgs and vds of one transistor only. We ran tt and the
loaded ff runs again after it took the worse of the two, and the figures above
held to 0.01 V, but for vgs and vds at ff, code 7, loaded, which moved from
3.51 to 3.50 V.

Hand check at tt: (2/pi) I R with I = 4.2 mA and R = 942 ohm, the bondwire's
parallel loss Q 2 pi f L at 5 GHz with the pair's own loss neglected, gives
2.52 V, 2% above the simulated amplitude, where (4/pi) I R would give twice
that.

Finding
-------

- At ff the pair's gate oxide sees more than its 1.65 V rating, at code 4 and
  at code 7, with the stand-in tank and with the loaded tank alike.
- With the loaded tank, tt and ss stay within 1.65 V. The stand-in tank exceeds
  it at every corner.
- vds passes the 2.0 V minimum breakdown at ff, code 4 and code 7, in both
  tanks, and at tt with the stand-in tank.

Limits of the stand-in
----------------------

The ideal tail source keeps its current with the tail node below ground, which
a real mirror cannot. Wherever the tail minimum is negative, the tank nodes also
fall below ground and the drain and source junctions to the substrate are
forward biased. At ff, code 7, with the stand-in tank, they take 1.45 mA of the
tail current past the tank, so the core current stays under the tail current. A
real mirror leaves the current-limited regime instead, so the runs with a
negative tail minimum likely show more swing than the block will see.

Checks of the bench
-------------------

- The core current equals the tail current within 0.1% in every run but ff,
  code 7 with the stand-in tank, as the bondwire carries the whole DC current.
- With the loaded 500 ohm, (2/pi) I R gives 1.34 V, within 1% of the loaded tt
  run.
- Kicks of 1e-17 and 1e-18 C delay t90 by 0.90 and 1.80 ns, a growth time
  constant of 0.39 ns. The hand value 2C/(gm/2 - gds/2 - 1/R), with gm =
  16.2 mS and gds = 0.87 mS per transistor from the tt operating point,
  C = 1.27 pF and R = 942 ohm, is 0.38 ns.
- The extracted pair adds about 11 fF of differential wiring capacitance, which
  lowers f by 0.45% in a hand calculation and by 0.41% in the run.
- A tail of 0.78 mA gives 0.497 V and prints t90 as 100. A tail of 0.80 mA
  gives 0.511 V and prints 21.6 ns.
- An extra 50 fF from TANKP to ground and from TANKN to ground, in turn, gives
  the same ``swing_se_v``, taken from the downward excursion of the other
  side.

Commands
--------

From the project root:

.. code-block:: sh

   mkdir -p build/pair_startup
   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/pair_startup/
   export PDK=ihp-sg13g2 SPICE_USERINIT_DIR=build/pair_startup
   ngspice -b benches/pair_startup.sp

This gives the tt run with the stand-in tank. Every other figure comes from a
copy of the deck:

.. code-block:: sh

   sed EDITS benches/pair_startup.sp > build/pair_startup/RUN.sp
   ngspice -b build/pair_startup/RUN.sp

where EDITS combines these ``sed`` expressions.

.. list-table::
   :header-rows: 1

   * - For
     - Expressions
   * - ss, code 4
     - ``-e 's/mos_tt/mos_ss/' -e 's/vdd=1.20/vdd=1.14/' -e 's/temp=27/temp=85/' -e 's/itail=4.2m/itail=3.1m/'``
   * - ff, code 4
     - ``-e 's/mos_tt/mos_ff/' -e 's/vdd=1.20/vdd=1.26/' -e 's/temp=27/temp=-40/' -e 's/itail=4.2m/itail=5.7m/'``
   * - ff, code 7
     - ``-e 's/mos_tt/mos_ff/' -e 's/vdd=1.20/vdd=1.26/' -e 's/temp=27/temp=-40/' -e 's/itail=4.2m/itail=9.975m/'``
   * - loaded tank
     - ``-e '/^Ctank /a Rload tankp tankn R'`` with R of 1066 ohm at tt, 862
       at ss and 1322 at ff
   * - tail minimum
     - ``-e 's/^meas tran vds_max_v.*/&\nmeas tran tail_min_v min v(tail)/'``
   * - extracted pair
     - ``-e 's#netlist/xcpair.spice#build/extracted/xcpair.spice#'``
   * - kick
     - ``-e 's/kick=1e-16/kick=1e-17/'``
   * - tail near 0.5 V
     - ``-e 's/itail=4.2m/itail=0.78m/'``
   * - unbalanced tank
     - ``-e '/^Ctank /a Cside tankp 0 50f'``, then with ``tankn``
   * - operating point
     - ``-e 's/^tran 1p 100n 0 1p/op\nprint @n.xpair.xma1.nsg13_lv_nmos[gm] @n.xpair.xma1.nsg13_lv_nmos[gds]\nquit/' -e 's/{tbias+10p} {itail})/{tbias+10p} {itail}) dc {itail}/'``
