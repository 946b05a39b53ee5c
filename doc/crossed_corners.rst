Crossed corners
===============

The locked corners cross slow process with cold and low rails, and fast process with hot
and high rails. The specification's ranges also allow the other crossings, so each
block's shortest bench is run once at eight more corners, outside CI, the sparam
bench at three more with typical process at 85 C ("Typical process at 85 C" below),
and the start-up and loop benches at two with the slow process at 85 C ("Every crossing
with the drawn bias path").
``make crossed`` runs them through ``signoff/extra/tonic_dband_extra.toml``, which adds
these corners to the whole-circuit configuration:

===========================  =======  ===========  =====  ======  ======  =====  ======
Corner                       MOS      HBT          res    cap     Temp    VCC    VDD33
===========================  =======  ===========  =====  ======  ======  =====  ======
slow_cold_high               ss       wcs          wcs    wcs     -20 C   1.32   3.6
fast_hot_low                 ff       bcs          bcs    bcs     85 C    1.08   3.0
rc_slow_dev_fast_cold        ff       bcs          wcs    wcs     -20 C   1.2    3.3
rc_slow_dev_fast_hot         ff       bcs          wcs    wcs     85 C    1.2    3.3
rc_fast_dev_slow_cold        ss       wcs          bcs    bcs     -20 C   1.2    3.3
rc_fast_dev_slow_hot         ss       wcs          bcs    bcs     85 C    1.2    3.3
rc_slow_dev_fast_cold_high   ff       bcs          wcs    wcs     -20 C   1.32   3.6
fast_cold_high               ff       bcs          bcs    bcs     -20 C   1.32   3.6
typ_hot                      tt       typ          typ    typ     85 C    1.2    3.3
typ_hot_low                  tt       typ          typ    typ     85 C    1.08   3.0
typ_hot_high                 tt       typ          typ    typ     85 C    1.32   3.6
slow_hot                     ss       wcs          wcs    wcs     85 C    1.2    3.3
slow_hot_low                 ss       wcs          wcs    wcs     85 C    1.08   3.0
===========================  =======  ===========  =====  ======  ======  =====  ======

The signal and bias path tables are from one run of ``make crossed JOBS=3`` (``signoff sim
signoff/extra/tonic_dband_extra.toml sparam startup ripple loop trip ratio steps
--corner ... --samples 0``, before the bias steps bench was dropped) on the whole circuit with lna_core extracted, after
calibration. Figures that miss a limit of the specification are in bold. These runs
had the first networks, before the refit for the crossed corners, and the sections
after the bias path give the later runs with the refitted networks.

Signal path
-----------

===========================  ==========  =========  ==========  ==========  ==========  ==========
Figure (limit)               slow_cold   fast_hot   rc_slow     rc_slow     rc_fast     rc_fast
                             _high       _low       dev_fast    dev_fast    dev_slow    dev_slow
                                                    _cold       _hot        _cold       _hot
===========================  ==========  =========  ==========  ==========  ==========  ==========
S21 least, dB (>= 16)        **14.80**   21.65      29.82       22.22       **14.39**   **7.29**
S21 at 140 GHz, dB           17.39       24.37      33.93       25.04       16.93       9.18
S21 peak, dB at GHz          18.9 at     24.8 at    **42.3 at   26.3 at     18.4 at     9.9 at
                             128.8       134.9      79.4**      79.4        128.8       131.8
S11 greatest, dB (<= -7)     -19.25      -9.13      **-2.16**   -7.88       -16.67      -21.42
NF at 140 GHz, dB (<= 10)    7.93        7.47       5.77        7.54        7.87        **10.46**
mu least (> 1)               1.0117      1.0130     **-0.598**  **0.976**   1.0131      1.0132
Interstage encirclements     0           0          **not       0           0           0
                                                    decided**
Job gain at 140 GHz, dB      17.25       24.21      33.62       24.87       16.79       **9.05**
(>= 16, startup)
===========================  ==========  =========  ==========  ==========  ==========  ==========

At rc_slow_dev_fast_cold the sparam bench stopped its interstage count, because the
loop turned too fast between its frequency points to count encirclements, and it
printed no count. The calibration ended in 19 clocks at code 32 or 33 at every crossed
corner, and the stages sat within 0.38% of 5 mA. That run had one settle clock a bit,
and cal_sar now takes 35 clocks.

Bias path
---------

From the same run. The mirror loop's figures are at the calibrated code's
neighbourhood (code 32), as the loop bench runs it.

===========================  ==========  ==========  ==========  ==========  ==========  ==========
Figure (limit)               slow_cold   fast_hot    rc_slow     rc_slow     rc_fast     rc_fast
                             _high       _low        dev_fast    dev_fast    dev_slow    dev_slow
                                                     _cold       _hot        _cold       _hot
===========================  ==========  ==========  ==========  ==========  ==========  ==========
Code, CAL_DONE in clocks     33, 19      32, 19      33, 19      33, 19      33, 19      33, 19
Stage error, % (<= 8)        0.14        0.09        0.34        0.35        0.38        0.08
Power, mW                    29.58       24.22       26.95       26.99       26.86       27.06
Stage over ten replicas,     0.59        0.14        0.16        0.20        0.51        0.39
% (within 1)
Comparator trip, %           0.076       0.047       0.134       0.182       -0.034      0.011
(within 0.6)
Ripple from VCC, % (<= 1)    0.085       0.095       0.097       0.079       0.102       0.086
Ripple from VDD33, % (<= 1)  0.166       0.172       0.109       0.141       0.201       0.198
Mirror phase margin, deg     81.5        62.2        **36.5**    68.7        77.2        95.2
(>= 45)
Mirror phase margin with     not run     not run     57.4        82.7        not run     not run
the RC on node x, deg
VB and helper gate, V        1.33, 2.38  1.02, 1.85  1.00, 1.83  1.07, 1.90  1.25, 2.29  1.58, 2.73
===========================  ==========  ==========  ==========  ==========  ==========  ==========

The bias steps bench stopped on its operating point at slow_cold_high and
rc_slow_dev_fast_hot, which is why it was dropped (design notes). With the HBTs at bcs
and the passives at wcs at -20 C the mirror loop crosses over at 10.8 MHz with 36.5
degrees, under the 45 degrees of row mirror_pm. The series RC since added to node x
(10.8 pF behind 1 kohm) brings it to 57.4 degrees at 8.4 MHz, and the hot corner to
82.7 degrees (loop bench, extracted lna_core, ``signoff sim
signoff/extra/tonic_dband_extra.toml loop --corner C --out
build/runs/settle_loop_C``). With the HBTs at wcs at 85 C VB rises to
1.58 V and the helper gate to 2.73 V, which leaves the DAC 0.57 V at VDD33 of 3.3 V.
BIAS_OK still rose there, and the search ended at code 33.

Fast HBTs with slow passives after the refit
--------------------------------------------

The networks were then refitted with rc_slow_dev_fast_hot in the fit's mu and
interstage terms (design notes, "Unstable with fast HBTs and slow passives"). The lines
changed and the core did not. One sparam run a corner on the whole circuit with
lna_core extracted, after calibration (``signoff sim
signoff/extra/tonic_dband_extra.toml sparam --corner CORNER --out
build/runs/stab_CORNER``, and ``stab2_CORNER`` once the plane decks had their
convergence options):

===========================  ==============  ==============
Figure (limit)               rc_slow         rc_slow
                             dev_fast_cold   dev_fast_hot
===========================  ==============  ==============
S21 least, dB (>= 16)        29.70           22.07
S21 at 140 GHz, dB           33.82           24.88
S21 peak, dB at GHz          35.97 at 134.9  25.28 at 134.9
S11 greatest, dB (<= -7)     **-2.54**       -7.90
NF at 140 GHz, dB (<= 10)    5.82            7.61
mu least (> 1)               **0.423**       1.0134
Interstage encirclements     0               0
===========================  ==============  ==============

At rc_slow_dev_fast_hot the amplifier is now stable, with a least interstage distance
of 0.107 (``stab2_rc_slow_dev_fast_hot``; the first run, ``stab_``, stopped at plane
c3 before the plane decks' convergence options were set). At rc_slow_dev_fast_cold
(``stab_rc_slow_dev_fast_cold``) the 80 GHz lobe is gone and the count is decided,
but mu stays under 1 and S11 at -2.5 dB.

Slow HBTs after the refit
-------------------------

The three crossed corners with the HBTs at wcs were run again with the refitted
networks, one sparam run a corner on the whole circuit with lna_core extracted,
after calibration (``signoff sim signoff/extra/tonic_dband_extra.toml sparam
--corner CORNER --out build/runs/xg_CORNER``). The stage's VCE is read from an
operating point of each run's own sparam deck (collectors c1 to c4, within 1.5 mV
of each other):

===========================  ==============  ==============  ==============
Figure (limit)               slow_cold       rc_fast         rc_fast
                             _high           dev_slow_cold   dev_slow_hot
===========================  ==============  ==============  ==============
S21 least, dB (>= 16)        **14.71**       **14.29**       **7.15**
S21 at 140 GHz, dB           17.30           16.82           9.04
S21 peak, dB at GHz          18.86 at 128.8  18.34 at 128.8  9.86 at 128.8
S21 at 100 GHz, dB           11.67           10.84           3.85
S11 greatest, dB (<= -7)     -19.57          -16.86          -20.32
NF at 140 GHz, dB (<= 10)    7.99            7.93            **10.54**
mu least (> 1)               1.0139          1.0156          1.0156
Interstage encirclements     0               0               0
Interstage margin            0.109           0.090           0.094
Power, mW                    29.58           26.86           27.06
Code, CAL_DONE in clocks     33, 19          33, 19          33, 19
Stage VCE, V                 1.052           0.978           0.975
===========================  ==============  ==============  ==============

The refit moved the least S21 by -0.09, -0.10 and -0.14 dB against the first
networks, about what it cost at the locked corners. The start-up bench was not run
again, so the job gain of the table above (9.05 dB at rc_fast_dev_slow_hot) is the
first networks' figure. Only fast_hot_low still has no run with the refitted
networks, and its columns above hold the first networks' figures.

Every crossed corner with today's networks
------------------------------------------

The lines were refitted once more for the model's bandwidth (design notes, "3 dB
bandwidth at fast_hot"), and cal_sar now takes three clocks a bit. One sparam run a
corner on the whole circuit with lna_core extracted, after calibration (``signoff sim
signoff/extra/tonic_dband_extra.toml sparam --corner CORNER --out
build/runs/x2_CORNER``), gives the signal path at all six crossed corners. The tables
above hold the earlier networks' figures.

===========================  ==========  =========  ==========  ==========  ==========  ==========
Figure (limit)               slow_cold   fast_hot   rc_slow     rc_slow     rc_fast     rc_fast
                             _high       _low       dev_fast    dev_fast    dev_slow    dev_slow
                                                    _cold       _hot        _cold       _hot
===========================  ==========  =========  ==========  ==========  ==========  ==========
S21 least, dB (>= 16)        **14.70**   21.47      29.68       22.01       **14.29**   **7.12**
S21 at 140 GHz, dB           17.21       23.94      33.69       24.58       16.73       8.96
S21 peak, dB at GHz          18.66 at    24.20 at   35.35 at    24.83 at    18.14 at    9.78 at
                             128.8       134.9      134.9       138.0       128.8       128.8
S11 greatest, dB (<= -7)     -19.85      -8.95      **-2.99**   -7.94       -17.66      -22.68
NF at 140 GHz, dB (<= 10)    7.92        7.45       5.73        7.53        7.86        **10.50**
mu least (> 1)               1.0137      1.0153     **0.529**   1.0137      1.0154      1.0154
Interstage encirclements     0           0          0           0           0           0
Interstage margin            0.109       0.089      0.096       0.107       0.090       0.094
Code, CAL_DONE in clocks     33, 25      33, 25     33, 25      33, 25      33, 25      33, 25
===========================  ==========  =========  ==========  ==========  ==========  ==========

Against the runs above the least S21 moved by 0 to -0.06 dB, and by -0.18 dB at
fast_hot_low, whose older figure is from the first networks. The refit took mu at
rc_slow_dev_fast_cold from 0.423 to 0.529.

The other benches were run again with the same design in one run (``signoff sim
signoff/extra/tonic_dband_extra.toml startup ripple loop trip ratio --corner ...
--samples 0 -j 3 --out build/crossed2``, lna_core extracted):

===========================  ==========  ==========  ==========  ==========  ==========  ==========
Figure (limit)               slow_cold   fast_hot    rc_slow     rc_slow     rc_fast     rc_fast
                             _high       _low        dev_fast    dev_fast    dev_slow    dev_slow
                                                     _cold       _hot        _cold       _hot
===========================  ==========  ==========  ==========  ==========  ==========  ==========
Job gain at 140 GHz, dB      17.07       23.78       33.37       24.41       16.59       **8.83**
(>= 16, startup)
Code, CAL_DONE in clocks     33, 25      33, 25      33, 25      33, 25      33, 25      33, 25
Stage error, % (<= 8)        0.14        0.41        0.34        0.35        0.38        0.08
Power, mW                    29.58       24.33       26.95       26.99       26.86       27.06
Stage over ten replicas,     0.59        0.14        0.16        0.20        0.51        0.39
% (within 1)
Comparator trip, %           0.076       0.047       0.134       0.182       -0.034      0.011
(within 0.6)
Ripple from VCC, % (<= 1)    0.085       0.095       0.097       0.079       0.102       0.086
Ripple from VDD33, % (<= 1)  0.159       0.171       0.110       0.140       0.195       0.179
Mirror phase margin, deg     88.9        78.1        57.4        82.7        87.0        94.5
(>= 45)
VB and helper gate, V        1.33, 2.38  1.02, 1.85  1.00, 1.83  1.07, 1.90  1.25, 2.29  1.58, 2.73
===========================  ==========  ==========  ==========  ==========  ==========  ==========

Of these only the gain with slow HBTs at 85 C misses. Every calibration ended at code
33 in 25 clocks.

Every crossing with the open stubs
----------------------------------

Two more crossings were added for stability: the HBTs at bcs at -20 C with both rails
high (VCC 1.32 V, VDD33 3.6 V), once with rppd and cap_cmim at wcs
(rc_slow_dev_fast_cold_high) and once at bcs (fast_cold_high). There the stages' VCE
and gain are highest. Each collector short is now an open stub of the networks in the
band, with the series RC beside it damping below the band (design notes, "Stability
at rc_slow_dev_fast_cold", attempts 7 and 8). The table gives the sparam bench at all
eleven corners, on the whole circuit with lna_core extracted and after calibration
(``signoff sim signoff/extra/tonic_dband_extra.toml sparam --corner ... --out
build/runs/damp_sparam``; slow_cold_high from ``--out build/runs/damp_sparam_sch``
after the plane decks' second try). "Sweep" is the greatest reflection from 10 MHz to
300 GHz. Figures that miss a limit of the specification are in bold.

==========================  =========  =======  ==============  ========  =======  =======  =======  =========
Corner                      S21 least  S21 at   S21 peak,       S11 in    S11,     S22,     mu       NF at
                            (>= 16)    140 GHz  dB at GHz       band      sweep    sweep    least    140 GHz
==========================  =========  =======  ==============  ========  =======  =======  =======  =========
tt                          18.12      20.28    22.72 at 123    -16.87    -0.35    -0.44    1.0516   7.87
slow_cold                   **13.62**  16.39    19.51 at 120    -19.21    -0.32    -0.40    1.0472   8.23
fast_hot                    22.03      23.47    25.41 at 126    -12.05    -0.39    -0.48    1.0567   7.72
slow_cold_high              **14.54**  17.13    19.95 at 120    -19.87    -0.32    -0.40    1.0472   8.19
fast_hot_low                21.45      22.98    25.11 at 126    -12.24    -0.39    -0.48    1.0567   7.72
rc_slow_dev_fast_cold       30.86      31.87    35.57 at 123    -7.41     -0.32    -0.40    1.0207   6.08
rc_slow_dev_fast_hot        22.01      23.47    25.64 at 126    -13.52    -0.32    -0.39    1.0465   7.83
rc_fast_dev_slow_cold       **14.13**  16.66    19.35 at 120    -18.91    -0.39    -0.49    1.0575   8.10
rc_fast_dev_slow_hot        **7.14**   9.26     11.24 at 123    -16.68    -0.39    -0.48    1.0567   **10.45**
rc_slow_dev_fast_cold_high  31.11      32.04    35.63 at 123    -7.50     -0.32    -0.40    1.0025   6.08
fast_cold_high              30.70      31.73    35.15 at 126    -7.23     -0.39    -0.49    1.0575   5.97
==========================  =========  =======  ==============  ========  =======  =======  =======  =========

No port reflects with gain at any corner, mu is above 1 everywhere, and no interstage
plane encircles 1 at any corner. The least mu is 1.0025 at rc_slow_dev_fast_cold_high,
where the worst crossing's rows in ``signoff/extra/tonic_dband_extra.toml``
(crossed_stability and crossed_output_reflection) hold it. The gain peaks at 120 to 126
GHz, below the band. The misses are those of the slow HBTs listed under "What failed".

The bias path at the two new crossings (``signoff sim
signoff/extra/tonic_dband_extra.toml startup ripple loop trip ratio --corner
rc_slow_dev_fast_cold_high,fast_cold_high --out build/runs/damp_crossed_bias``,
attempt 7's networks, whose lines differ from today's only outside the bias path):

===========================  ==============  ==============
Figure (limit)               rc_slow_dev     fast_cold
                             _fast_cold      _high
                             _high
===========================  ==============  ==============
Code, CAL_DONE in clocks     33, 25          32, 25
Stage error, % (<= 8)        0.40            0.29
Power, mW                    29.64           29.62
Stage over ten replicas,     0.17            0.06
% (within 1)
Comparator trip, %           0.184           -0.003
(within 0.6)
Ripple from VCC, % (<= 1)    0.110           0.126
Ripple from VDD33, % (<= 1)  0.111           0.136
Mirror phase margin, deg     57.3            50.3
(>= 45)
VB and helper gate, V        1.00, 1.82      0.98, 1.80
===========================  ==============  ==============

Every crossing with the drawn bias path
---------------------------------------

With both blocks extracted, the helper's body on VB, the 44.2 k R_B unit, the DAC-live
and VCC detectors in BIAS_OK and cal_sar's fourteen-clock wait, the mismatch bench
(power-up and calibration without the tone) ran once at each locked corner's process
(its MOS, HBT and passive corners together) at -20 C and at 85 C, with VCC at 1.08 and
1.32 V and VDD33 at 3.0 and 3.6 V, 24 runs (``signoff sim
signoff/extra/tonic_dband_extra.toml mismatch --corner tt,slow_cold,fast_hot --samples
0 --at vdd=1.08,1.32 --at vdd33=3.0,3.6 --at temp=-20,85 --out build/runs/m_grid``),
and once at each of the eleven crossed corners above and at the slow process at 85 C
on nominal and low rails (``--out build/runs/m_crossed``). BIAS_OK rose and the search
ended in 35 clocks in every run:

=========================================  ========  ==============  =============
Crossings                                  Codes     Stage error, %  Power, mW
=========================================  ========  ==============  =============
typical, 24 rail and temperature ends      32 to 34  0.02 to 0.56    24.19 to 29.57
slow, the same                             32, 33    0.02 to 0.77    24.27 to 29.67
fast, the same                             32        0.03 to 0.47    24.23 to 29.69
slow_cold_high                             32        0.77            29.44
fast_hot_low                               32        0.05            24.24
rc_slow_dev_fast_cold                      32        0.09            26.86
rc_slow_dev_fast_hot                       32        0.09            26.90
rc_fast_dev_slow_cold                      34        0.05            26.98
rc_fast_dev_slow_hot                       32        0.58            26.96
rc_slow_dev_fast_cold_high                 32        0.03            29.57
fast_cold_high                             32        0.47            29.69
typ_hot, typ_hot_low, typ_hot_high         32        0.12 to 0.38    24.29 to 29.57
slow_hot, slow_hot_low                     32        0.04 to 0.22    24.42 to 27.04
=========================================  ========  ==============  =============

The first three rows are eight runs each. The hardest of them for the bias is the slow
process at 85 C with VDD33 at 3.0 V, where VB is highest. Its start-up bench rows
cal_time_slow_hot and bias_slow_hot (which ``make crossed`` runs; here ``signoff sim
signoff/extra/tonic_dband_extra.toml startup --corner slow_hot,slow_hot_low --samples 0
--out build/runs/m3_su``) read 35 clocks and 0.22% at
1.2 V and 3.3 V (slow_hot) and 35 clocks and 0.04% at 1.08 V and 3.0 V
(slow_hot_low), and the DAC keeps 0.47 V of room at code 63 there against BIAS_OK's limit
of 0.41 V (design notes, "Calibration never ran at the slow process at 85 C"). The
ripple, trip and ratio benches were not run again at the crossings.

The sparam bench was run again at the thirteen crossings with the same design, both
drawn blocks extracted, after calibration (``signoff sim
signoff/extra/tonic_dband_extra.toml sparam --corner ... --samples 0 -j 8 --out
build/runs/x_sparam2``; slow_hot_low in ``build/runs/x_sparam``, and typ_hot_high in
``build/runs/x_sparam3`` once its noise deck had its convergence options, design notes,
"Operating point of the noise deck at typ_hot_high"). Figures that miss a limit of the
specification are in bold:

==========================  ====  =========  =======  ========  =======  =======  =======  =========
Corner                      Code  S21 least  S21 at   S11 in    S11,     S22,     mu       NF at
                                  (>= 16)    140 GHz  band      sweep    sweep    least    140 GHz
==========================  ====  =========  =======  ========  =======  =======  =======  =========
slow_cold_high              32    **14.50**  17.08    -19.78    -0.32    -0.40    1.0472   8.19
fast_hot_low                32    21.39      22.91    -12.26    -0.39    -0.48    1.0567   7.73
rc_slow_dev_fast_cold       32    30.81      31.81    -7.45     -0.32    -0.40    1.0230   6.08
rc_slow_dev_fast_hot        32    21.96      23.41    -13.54    -0.32    -0.39    1.0465   7.83
rc_fast_dev_slow_cold       34    **14.16**  16.70    -18.84    -0.39    -0.49    1.0575   8.09
rc_fast_dev_slow_hot        32    **7.11**   9.21     -16.65    -0.39    -0.48    1.0567   **10.46**
rc_slow_dev_fast_cold_high  32    31.07      32.00    -7.54     -0.32    -0.40    1.0048   6.08
fast_cold_high              32    30.72      31.75    -7.21     -0.39    -0.49    1.0575   5.96
typ_hot                     32    **14.05**  16.06    -18.67    -0.35    -0.43    1.0511   8.97
typ_hot_low                 32    **13.55**  15.66    -19.30    -0.35    -0.43    1.0511   9.01
typ_hot_high                32    **14.44**  16.37    -18.14    -0.35    -0.43    1.0511   8.95
slow_hot                    32    **7.07**   9.29     -14.98    -0.32    -0.39    1.0465   **10.55**
slow_hot_low                32    **6.47**   8.77     -14.99    -0.32    -0.39    1.0465   **10.62**
==========================  ====  =========  =======  ========  =======  =======  =======  =========

Every verdict is that of the earlier runs on this page (``build/runs/damp_sparam`` in
"Every crossing with the open stubs", ``build/runs/th_C`` in "Typical process at 85 C").
No port reflects with gain, mu is above 1 (least 1.0048 at rc_slow_dev_fast_cold_high),
and no interstage plane encircles 1 (least margin 0.088). The least S21 moved by -0.06
to +0.03 dB against those runs.
The slow process at 85 C misses S21 and noise figure on both rail settings, as the
slow HBTs at 85 C do with fast passives.

Typical process at 85 C
-----------------------

The gain at 150 GHz falls with temperature at a fixed current density, and the locked
corners never run typical devices hot, so the sparam bench runs at typical process at
85 C on each rail setting, with project row crossed_gain_typ_hot (least S21 at least
16 dB) at all three. One run a corner, both drawn blocks extracted, after calibration
(``signoff sim signoff/extra/tonic_dband_extra.toml sparam --corner C --samples 0
--out build/runs/th_C``):

===========================  ===========  ===========  ============
Figure (limit)               typ_hot      typ_hot_low  typ_hot_high
===========================  ===========  ===========  ============
Code, CAL_DONE in clocks     32, 25       32, 25       32, 25
S21 least, dB (>= 16)        **14.06**    **13.56**    **14.44**
S21 at 140 GHz, dB           16.07        15.67        16.37
S21 peak, dB at GHz          18.07 at     17.82 at     18.25 at
                             123.0        123.0        123.0
S11 greatest, dB (<= -7)     -18.68       -19.32       -18.14
NF at 140 GHz, dB (<= 10)    8.97         9.00         8.95
mu least (> 1)               1.0511       1.0511       1.0511
Interstage encirclements     0            0            0
Power, mW                    26.91        24.29        29.56
Stage VCE, V                 0.953        0.832        1.073
===========================  ===========  ===========  ============

The least S21 sits at 150 GHz at each. The typical HBT at 85 C has 5.40 dB of MAG at
150 GHz (6.81 dB at 27 C), so four stages behind lines of Q 15 give at most 16.61 dB
there, and 16.09 dB with the rails low ("Stage device", At the crossed corners). The
networks lose 2.5 dB more, as at slow_cold, and four attempts in the design notes
("Missed limits") win at most 0.19 dB.

What failed
-----------

Five things failed at the crossed corners. The first and the fourth are mended.

- **Stability with fast HBTs and slow passives.** With the HBTs at bcs and the rppd and
  cap_cmim at wcs, the lobe near 80 GHz that the gain shaping left (see "RF chain",
  Gain shape) rose to 42 dB at -20 C, mu fell to -0.60 and S11 to -2.2 dB, and at 85 C
  mu was 0.976. The refit with the hot corner in the set brought mu there to 1.0134.
  At -20 C the open stubs at the collector shorts and the refit that came with them
  (table above) now hold mu at 1.0207, and 1.0025 with both rails high, with no port
  above -0.31 dB. Before them the corner gave mu 0.529 and S11 -2.99 dB.
- **Gain and noise with slow HBTs when hot.** With the HBTs at wcs at 85 C the gain
  falls to 7.14 dB (9.26 dB at 140 GHz) and the noise figure rises to 10.45 dB with
  today's networks. The stage device gives 3.29 dB of MAG at 150 GHz there, so
  four stages behind lines of Q 15 give at most 10.2 dB ("Stage device", At the
  crossed corners). The miss holds at the slow process corner at 85 C itself, with its
  own passives: the start-up bench's gain at 140 GHz is 9.16 dB at 1.2 V and 3.3 V and
  8.64 dB at 1.08 V and 3.0 V (run ``build/runs/m3_su`` of "Every crossing with the
  drawn bias path", both drawn blocks extracted, after calibration), and the MAG bound
  leaves no room on high rails either. At -20 C the same devices give 14.13 dB, and the locked
  slow_cold corner 13.62 dB (design notes, "Missed limits").
- **Gain at slow_cold with the rails high.** 14.54 dB, 0.92 dB above the locked
  slow_cold corner, for the same cause as row s21 there.
- **Mirror loop with fast HBTs and slow passives, cold.** 36.5 degrees of phase
  margin against 45 in ``make crossed``. The loop's crossover follows the HBTs'
  transconductance, which is highest there, while its dominant pole (22 pF at node x)
  follows the cap corner. Mended by a series RC on node x (10.8 pF behind 1 kohm of
  rppd) together with two settle clocks a bit in cal_sar, which keep the search at tt
  on code 33 with the loop's lower crossover there. The loop bench now gives 57.4
  degrees at this corner (``build/runs/settle_loop_rc_slow_dev_fast_cold``, extracted
  lna_core) and at least 77.9 degrees at the locked corners (design notes, "Missed
  limits", attempt 4).
- **Gain with typical devices at 85 C.** 14.06 dB, and 13.56 dB with both rails low,
  for the same cause as row s21 at slow_cold (table above).

The second, third and fifth stand in signoff/pending under the keys crossed_gain_hot,
crossed_gain_cold and tonic_dband_extra:spec:crossed_gain_typ_hot.

Differential version
--------------------

``make crossed-diff`` runs the differential version's sparam_diff and chain_diff benches
at the same eight corners through ``signoff/extra/tonic_dband_diff_extra.toml``, with
lna_core_diff as its schematic and bias_path extracted, after calibration. The table is
from ``make crossed-diff JOBS=3`` (``build/crossed_diff``) with the networks refitted for
the common mode, except rc_fast_dev_slow_cold. Its calibration stopped there in the rail
ramp with "timestep too small" on pair 1's p device, and it was run again alone once the
differential calibration had ``rshunt=1e12`` (``build/runs/lead/crossed_rfsc``). Figures
that miss a limit of the differential rows are in bold.

===========================  =========  =======  ========  =====  =====  =======  ======  ======  =====
Corner                       Sdd21      Sdd21 at Ripple    Sdd11  Sdd22  Scc21    mu dd   mu cc   NF
                             least, dB  140 GHz  in band,  dB     dB     greatest                 dB
                                        dB       dB                      dB
===========================  =========  =======  ========  =====  =====  =======  ======  ======  =====
slow_cold_high               17.19      19.20    2.57      -14.4  -9.3   -8.33    1.0160  1.0472  7.35
fast_hot_low                 24.07      24.83    0.79      -9.3   -8.3   -9.83    1.0167  1.0568  6.99
rc_slow_dev_fast_cold        34.23      36.01    1.79      -8.9   -7.8   -1.05    1.0160  1.0472  4.97
rc_slow_dev_fast_hot         25.32      26.56    1.24      -9.7   -7.4   -9.41    1.0160  1.0465  6.81
rc_fast_dev_slow_cold        16.05      17.76    2.15      -13.7  -9.9   -12.29   1.0168  1.0576  7.57
rc_fast_dev_slow_hot         **7.71**   8.92     1.42      -12.2  -8.8   -19.30   1.0167  1.0568  **10.59**
rc_slow_dev_fast_cold_high   34.59      36.21    1.62      -8.7   -7.6   -1.08    1.0160  1.0472  4.97
fast_cold_high               33.80      34.76    1.02      -8.1   -8.3   -2.08    1.0167  1.0576  5.11
===========================  =========  =======  ========  =====  =====  =======  ======  ======  =====

Every corner is stable in both modes, with no interstage encirclement in either mode
at any of the eleven cut pairs and no mixed-mode port reflecting with gain from 10 MHz
to 300 GHz. Scc21 stays under 0 dB at the fast, cold crossings, where the first
networks had +2.5 and +3.3 dB. The slow HBTs at 85 C with fast passives miss gain and
noise figure, as in the single-ended amplifier (crossed_gain_hot), because a side's
device there has too little gain at 150 GHz. That miss stands in ``signoff/pending``
under a key of the project's own. The chain bench at the DAC's nominal current gives
the same picture (``build/runs/lead/chain_crossed``): least Sdd21 7.67 dB at
rc_fast_dev_slow_hot and 16.01 dB at rc_fast_dev_slow_cold.
