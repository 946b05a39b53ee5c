RF chain
========

The signal path is four common-emitter stages, each two separately drawn npn13G2 of
Nx = 5 at 5 mA in all, joined by five matching networks M0 to M4. Every network is
built from the lumped lines of ``circuits/lines.sp`` (Q of 15 at 140 GHz) with a
shorted shunt stub on each base and collector that also carries the stage's bias.
Each stub's short is a cap_cmim in the core, with a series RC to ground behind it
that gives the bias line real loss below the band. The interstage DC blocks are about
1 pF and only block DC, while the 39 fF input block is part of M0's match.

``design/rf_match.py`` fits the line values, the DC blocks and every stub's short and
damping RC at tt, slow_cold and fast_hot together, and writes
``circuits/networks.sp``. It cascades the stage device's own S-parameters from
ngspice (two Nx 5 at 5 mA, each corner's VCE) with two-port models of the lines, caps
and bias lines. The fit holds mu at 1.015 or more and keeps every interstage cut's
loop at least 0.2 from 1, and it pushes the least S21 in the band up at slow_cold
first. The crossed corners with fast HBTs and slow passives (rc_slow_dev_fast_cold and
rc_slow_dev_fast_hot, "Crossed corners") are added to the mu and loop terms with
``--crossed``, where they have no gain or match terms of their own. The crossed
corners with slow HBTs (slow_cold_high, rc_fast_dev_slow_cold and
rc_fast_dev_slow_hot) and typical process at 85 C (typ_hot, typ_hot_low and
typ_hot_high) can be given a gain target of their own with ``--crossed-gain``
and ``--crossed-target``, with the match limit of slow_cold, and the report then also
gives M0's available gain at 140 GHz there. Without these options the fit takes the
three locked corners alone. The lna_core parts (short caps, damping rppd, DC blocks) are sized by hand from
the values that networks.sp records.

The networks are fitted on the drawn core. With ``--extracted
build/extracted/lna_core.spice`` the fit reads the capacitance of every port net from
the extracted netlist and places each as a shunt where its net sits in the chain, in
place of the schematic's 5 fF wire loads on the device. The coupling between the two
plates of a DC block is added to the block. networks.sp lists the capacitance it was
fitted with, so a layout change that moves it calls for a new fit:

.. code-block:: sh

   make gds extract
   python3 design/rf_match.py --run build/fit --extracted build/extracted/lna_core.spice \
       --evaluations 120 --target 18 17.5 22 --shape 30 --write

The networks came from attempt 2's in five such steps of the lines alone (150, 120,
120, 150 and 120 evaluations), taken on each layout as the leads changed. Three more
steps of the lines alone, 40 evaluations each, then added rc_slow_dev_fast_hot to the
stability terms (``--crossed rc_slow_dev_fast_hot --shape 30``, with ``--mu-crossed``
1.006, 1.015 and 1.03, ``--gain-weight`` 1.5, 1.0 and 0.5, and the targets 18.5 17.5
22.8, 18.5 17.5 22.8 and 18.2 17.5 22.4), so that mu there clears 1 (design notes, "Unstable with fast HBTs and slow
passives"). A last step of the lines alone, 120 evaluations, added a floor on the 3 dB
span about the in-band peak at the locked corners (``--bandwidth 26.5
--bandwidth-weight 30`` with the targets 18.2 17.5 22.0, the other terms as before), so
that the model's bandwidth clears 25 GHz at fast_hot (design notes, "3 dB bandwidth at
fast_hot"). The fit model gives 18.17, 13.92 and 22.32 dB of least S21 for these
networks, and the sparam bench 18.10, 13.87 and 22.23 dB.

============  =================================
Port nets     Wiring capacitance, extracted
============  =================================
b1 to b4      9.1 to 9.2 fF
c1 to c4      6.3 to 6.5 fF
q1 to q3      7.7 to 8.2 fF (DC block bottom plates)
rfout         8.9 fF (bottom plate and pad shunt)
p1 to p4      3.6 to 3.8 fF (DC block top plates)
rfin, q0      3.7 and 1.1 fF
bs1 to bs4    16 to 36 fF, beside 0.2 to 3.9 pF shorts
cs1 to cs4    40 to 54 fF, beside 0.4 to 4.4 pF shorts
============  =================================

Results
-------

From the sparam bench with lna_core extracted (the other blocks as schematic) after
calibration, one run a corner with the networks refitted for bandwidth
(``signoff sim signoff/tonic_dband.toml sparam --corner CORNER --out
build/runs/bw_sparam_CORNER``):

===========================================  =========  =======  =========  ========
Figure                                       Limit      tt       slow_cold  fast_hot
===========================================  =========  =======  =========  ========
S21, least from 130 to 150 GHz (dB)          >= 16      18.10    **13.87**  22.23
S21 at 140 GHz (dB)                                     20.62    16.46      24.45
S11, greatest from 130 to 150 GHz (dB)       <= -7      -13.91   -20.54     -8.43
Noise figure at 140 GHz (dB)                 <= 10      7.59     7.96       7.46
mu, least from 10 MHz to 300 GHz             > 1        1.0144   1.0137     1.0153
Interstage encirclements of 1 (11 planes)    0          0        0          0
Interstage margin, least abs(1 - loop)                  0.099    0.108      0.089
Peak of S21 from 10 MHz to 300 GHz (GHz)     (aim)      131.8    *128.8*    138.0
Peak S21 (dB)                                           21.59    18.23      24.56
S21 at 100 GHz (dB)                          (aim)      14.25    12.53      15.27
Power (mW)                                              26.96    24.29      29.60
===========================================  =========  =======  =========  ========

S21 at slow_cold still misses its limit (see the design notes, "Missed limits"). The
shape aims at a peak between 130 and 150 GHz and at S21 at 100 GHz under the band's
least, at every corner. At slow_cold the peak sits 1.2 GHz under the band's lower
edge, which is the one place where the shape misses its aim.

The same bench on the schematic with attempt 2's networks, fitted on the schematic,
gave 18.77, 14.24 and 23.19 dB of least S21, and with the first drawn core extracted
16.76 dB at tt (``--out build/runs/base_tt``). The refit on the extracted core and the
narrower leads won back all but 0.55 dB at tt, 0.37 dB at slow_cold and 0.71 dB at
fast_hot (18.22, 13.87 and 22.48 dB, ``--out build/runs/sp_CORNER``). The refit for
the crossed corners then cost 0.09, 0.02 and 0.16 dB, and raised mu from 1.0123,
1.0117 and 1.0130 (18.13, 13.86 and 22.32 dB, ``--out build/runs/stab2_CORNER``). The
refit for bandwidth moved the least S21 by -0.03, +0.01 and -0.09 dB, and widened the
model's 3 dB bandwidth from 26.73, 30.40 and 24.10 GHz to 29.09, 32.82 and 26.68 GHz.

Gain shape
----------

The device's MAG rises by about 6 dB an octave below the band, so networks fitted
only in the band pass it, and the first cut's gain peaked at 85 GHz (28.6 dB at tt).
The fit now also pulls S21 anywhere outside 130 to 150 GHz under the band's greatest,
and S21 at 100 GHz at least 1 dB under the band's least. The band gain is then
flatter, and the gain far out of band drops:

==============  =======  =========  ========
S21 (dB)        tt       slow_cold  fast_hot
==============  =======  =========  ========
50 GHz          -36.9    -36.7      -38.3
79 GHz          20.8     18.1       20.7
100 GHz         14.8     12.9       16.0
120 GHz         19.5     17.7       19.7
130 GHz         21.80    18.50      23.19
140 GHz         21.18    16.85      25.06
150 GHz         18.77    14.24      23.30
158 GHz         16.4     11.7       21.0
200 GHz         1.7      -2.5       6.5
300 GHz         -30.9    -33.3      -28.1
==============  =======  =========  ========

These are read from attempt 2's runs on the schematic (``sparam_wide.txt`` and
``sparam_band.txt``), at the nearest sampled frequency, and were not read again for the
extracted core. S21 spreads over 3.2 dB in the band at tt, 4.3 dB
at slow_cold and 1.9 dB at fast_hot, against 4.4 to 5 dB in the first cut.

Note that a second lobe remains near 80 GHz, about 1.1 dB under the peak at tt and
0.5 dB at slow_cold, so a 3 dB bandwidth taken about the peak still spans 78 to 148
GHz at tt. The gain at 100 GHz sits 4 dB under the band's least at tt.

In the fit model the shaping cost 0.07 dB of least S21 at slow_cold (14.37 dB fitted
without the shape terms, 14.30 dB with them). Pulling the slow_cold peak into the
band as well (a fit that asks the peak to clear everything outside by 0.3 dB) put
every peak inside, at 136, 131 and 143 GHz, but cost 0.10 dB at slow_cold (14.20
dB), 2.3 dB at fast_hot (20.93 dB) and took S11 at fast_hot to -7.9 dB. A second
fit from the one taken held everything from 60 to 115 GHz 1 dB under the band's least
as well. It removed the 80 GHz lobe (the gain under 115 GHz then stays under 16.6 dB
at tt and 15.4 dB at slow_cold) for 0.08 dB at slow_cold (14.22 dB) and S11 at
fast_hot of -7.7 dB. S21 at slow_cold comes first, so neither fit was taken. All
figures in this paragraph are from the fit model.

The open stubs at the collector shorts, and the refit for stability at every crossing
that came with them (design notes, "Stability at rc_slow_dev_fast_cold"), moved the
peak below the band again: 22.72 dB at 123 GHz at tt, 19.51 dB at 120 GHz at
slow_cold and 25.41 dB at 126 GHz at fast_hot, against a band's least of 18.12, 13.62
and 22.03 dB (sparam bench, extracted, ``build/runs/damp_sparam``). S21 at 100 GHz
is 13.53, 12.70 and 13.19 dB. A fit with three times the shape weight kept the peak
nearer the band but left mu under 0.9 at the fast, cold crossings, so stability came
first.

Lines with Q held above the band
--------------------------------

The default line model puts its loss resistor across each section inductor, so its
Q falls as 1/f above the band (7.6 at 280 GHz). A real line's Q rises there, so the
stability figures above the band rest on damping that the lines will not give.
``lines.sp`` has a second loss model for that case, chosen with the parameter
``line_q`` (0 by default). With ``line_q=1`` each section inductor carries its loss
resistor in series, bypassed by a small inductor so that DC still sees only the
metal. Its Q is 15 at 140 GHz and rises on either side (17.8 at 280 GHz and 17.6 at
70 GHz, from a 10 degree stub in ngspice).

``make lineq`` runs the sparam bench at each corner with ``--at line_q=1``, with the
transistors at that corner and the lines swapped to the held-Q model (a crossed
corner). The command benches repeat the corner's parameters after the hierarchy, so
the ``--at`` value wins over the file's default.

Each pair of columns gives the default lines and the held-Q lines (``make lineq``),
with attempt 2's networks on the schematic after calibration. The minima above the
band are read from the same runs' ``sparam_wide.txt`` and ``plane_*.txt``.

===========================================  ========  ========  =========  =========  ========  ========
Figure                                       tt        tt held   slow_cold  slow_cold  fast_hot  fast_hot
                                                                            held                 held
===========================================  ========  ========  =========  =========  ========  ========
mu, least from 10 MHz to 300 GHz             1.0134    1.0153    1.0128     1.0145     1.0126    1.0165
Frequency of that least (GHz)                23.4      21.4      21.9       20.0       74.1      22.9
mu, least from 150 to 300 GHz                2.27      2.19      2.28       2.22       2.18      2.06
Interstage encirclements of 1 (11 planes)    0         0         0          0          0         0
Interstage margin, whole range               0.098     0.098     0.108      0.108      0.088     0.088
Least abs(1 - loop) above 170 GHz            0.367     0.364     0.388      0.384      0.351     0.345
S21, least from 130 to 150 GHz (dB)          18.77     19.07     14.24      14.53      23.19     23.32
===========================================  ========  ========  =========  =========  ========  ========

With the held-Q lines the amplifier stays stable at every corner, with no
encirclement at any plane. Above the band mu falls by 0.06 to 0.12 and the least
loop distance by 0.003 to 0.006, which leaves mu above 2 and every loop at least 0.34
from 1, so nothing needed mending. The least of mu over the whole range rises,
because the held-Q lines lose more below the band (Q 17.6 at 70 GHz against 30 with
the default). The interstage margin over the whole range is set at plane b2 at
10 MHz, where the lines play no part, and does not move. S21 at slow_cold rises by 0.29 dB because the held-Q
lines have Q above 15 at 150 GHz where the default has 14, so the default stays the
conservative model for gain.

The held-Q runs were repeated with the networks fitted on the extracted core, on the
extracted core (``signoff sim signoff/tonic_dband.toml sparam --corner CORNER --at
line_q=1 --out build/runs/lineq_CORNER``, after calibration):

===========================================  ========  =========  ========
Held-Q lines, extracted                      tt        slow_cold  fast_hot
===========================================  ========  =========  ========
mu, least from 10 MHz to 300 GHz             1.0141    1.0133     1.0151
Interstage encirclements of 1 (11 planes)    0         0          0
Interstage margin, whole range               0.099     0.108      0.089
S21, least from 130 to 150 GHz (dB)          18.53     14.17      22.82
S11, greatest from 130 to 150 GHz (dB)       -14.99    -18.91     -8.63
===========================================  ========  =========  ========

As on the schematic, the held-Q lines raise mu and S21 a little against the default
lines and leave every plane without an encirclement. These held-Q runs were taken
with the networks before the refit for the crossed corners.

``make lineq`` was run again with the open stubs at the collector shorts and the
networks refitted for every crossing (``signoff sim signoff/tonic_dband.toml sparam
--corner CORNER --at line_q=1``, ``--out build/lineq/CORNER``, lna_core extracted,
after calibration). The open stubs are line models too, so they take the held-Q loss
as well. The default lines' figures are from ``build/runs/damp_sparam``.

===========================================  ========  ========  =========  =========  ========  ========
Figure                                       tt        tt held   slow_cold  slow_cold  fast_hot  fast_hot
                                                                            held                 held
===========================================  ========  ========  =========  =========  ========  ========
mu, least from 10 MHz to 300 GHz             1.0516    1.0516    1.0472     1.0472     1.0567    1.0567
Greatest S11 over the sweep (dB)             -0.35     -0.38     -0.32      -0.35      -0.39     -0.41
Greatest S22 over the sweep (dB)             -0.44     -0.44     -0.40      -0.40      -0.48     -0.48
Interstage encirclements of 1 (11 planes)    0         0         0          0          0         0
Interstage margin, whole range               0.098     0.098     0.108      0.108      0.088     0.088
S21, least from 130 to 150 GHz (dB)          18.12     18.45     13.62      13.93      22.03     22.36
S11, greatest from 130 to 150 GHz (dB)       -16.87    -16.61    -19.21     -19.05     -12.05    -11.83
===========================================  ========  ========  =========  =========  ========  ========

The held-Q lines leave mu where the pad shunts set it at 10 MHz, every plane without an
encirclement and no port with reflection gain, and raise S21 by about 0.3 dB.

Differential networks
---------------------

The differential amplifier has one set of networks a side, ``diff_match0`` to
``diff_match4`` in ``circuits/networks_diff.sp``, which ``rf_chain_diff`` places twice
(``Xm0p`` to ``Xm4p`` and ``Xm0n`` to ``Xm4n``). Each collector stub ends in its pair's
centre tap, a virtual ground for the differential mode, so it needs no short cap.

``design/rf_match.py --pair`` fits them on lna_pair's differential half circuit: one
npn13G2 Nx = 5 at 2.5 mA with its wire loads, -Cn across base and collector, 2Cn from
each to ground, the collector stub shorted at its end, and each base line with its own
short cap, series RC and 2 R_B, with 50 ohm a side as the reference. It uses the same
cascade and loop terms as the single-ended fit at tt, slow_cold and fast_hot, and
``--crossed`` adds the fast, cold crossings to the mu and loop terms. ``--ripple`` holds
the in-band ripple, and ``--s11`` and ``--s22`` set the match limits. The fit prints the
core's sizes for ``lna_core_diff.sp``, which are copied in by hand.

The common mode has a half circuit of its own in the fit (``--common``): each device
with +Cn across base and collector, each collector stub ending in twice the tap's
impedance (R_C/10 to the decoupled VCC beside the tap's series RC) and each base short
in twice the base node's rppd, with Scc21 and the common mode's mu at every fitted
corner. The base node's rppd and the tap's RC (``rbm``, ``rtap`` and ``ctap``) are held,
because they were set on the four-port deck at the fast, cold crossings, where the fit
model reads Scc21 about 2 dB high; ``--common-gain`` is therefore +1 dB. The networks in
the tree came from the first fit's 270 evaluations and then the common-mode fits, the
last of them:

.. code-block:: sh

   python3 design/rf_match.py --pair --common --run build/fit_pair \
       --crossed rc_slow_dev_fast_cold_high fast_cold_high --free-core --hold rbm rtap ctap \
       --evaluations 100 --target 21 17.5 24.5 --s11 -9 --s22 -9 --common-gain 1.0 \
       --slow-cold-weight 8 --ripple 2.6 --ripple-weight 10 --write

After a refit, copy the sizes line that it prints into ``lna_core_diff.sp`` and run the
four-port at tt, slow_cold, fast_hot and both fast, cold crossings. The fit model and a
four-port deck of the chain at the DAC's nominal current agree within 0.1 dB on least
Sdd21 (20.73 and 20.68 dB at tt, 16.25 and 16.27 dB at slow_cold, 24.56 and 24.58 dB at
fast_hot, schematic, ``build/runs/pair2/tree``).
