Behavioural model
=================

``model/tonic_dband.va`` models the whole amplifier between RFIN, RFOUT and ground in
Verilog-A, for OpenVAF and ngspice. It gives S21, S11 and S22 from 10 MHz to 300 GHz
and compression at any drive, and it runs a power sweep in about a second where the
transistors take minutes. Every parameter comes from the model bench
(``benches/model.py``), which simulates the calibrated circuit at a corner, fits every
parameter to it, compiles the model and simulates it, all in one run. ``make model``
runs it at tt, and ``make corners`` at every corner, with each corner's calibrated
transistor S-parameters written to ``build/touchstone/tonic_dband_CORNER.s2p``.

Equations
---------

Each port is a parallel tank, an admittance

    Y = g (1 + j q (f/f0 - f0/f))

with ``g_in``, ``f_in``, ``q_in`` at RFIN and ``g_out``, ``f_out``, ``q_out`` at
RFOUT. Between them, stage k drives the tank whose node v(k+1) stands for the next
stage's base voltage:

    (q_k / w_k) dv(k+1)/dt + v(k+1) + q_k u(k+1) = a_k L_k(v(k))

    (1 / w_k) du(k+1)/dt = v(k+1)

where w_k is 2 pi f_k, u is the tank's inductor state scaled to swing as far as v,
and v(1) is ``a_in`` V(RFIN), stage 1's base. A tank has gain ``a_k`` at its resonance
``f_k`` and quality factor ``q_k``. Stage 4 drives the current ``gm4`` L_4(v(4)) into
RFOUT's tank and the load. In small signal the model is then

    S21 = 2 Y0 / (Y0 + Y_in) * a_in a_1 a_2 a_3 gm4 / (Y0 + Y_out) * T_1 T_2 T_3

with Y0 = 20 mS and T_k = 1 / (1 + j q_k (f/f_k - f_k/f)). S12 is zero.

Each stage's law L is two Rapp laws in turn, a soft one for the gradual compression
and a hard one for the clipping,

    L(x) = R(R(x, soft, p_soft), vsat, p),   R(x, v, p) = x / (1 + (|x|/v)^(2p))^(1/(2p))

with unit slope at zero, so the laws set compression and nothing else. Every p is
above 0.5, which keeps the slope of R continuous through zero. The model uses ddt()
alone, with no event or delay functions.

Where the parameters come from
------------------------------

The bench takes these steps at its corner, with lna_core extracted from its layout
and the other blocks as schematic:

1. Calibration of the whole IP with cal_sar in d_cosim, as in the sparam bench.
2. The analog top with the found code held static: the operating point, ``.sp`` from
   10 MHz to 300 GHz (and 60 to 300 GHz and 130 to 150 GHz on finer steps), and
   ``.ac`` at 140 GHz for each stage's base swing for a volt of source.
3. Each stage's law, in a transient of lna_core with one or two networks. The stage
   is biased as calibrated (VB held at its calibrated level, the mirror off) and
   driven through its own input network with a 140 GHz tone of 12 amplitudes, from a
   current source at the previous collector (from 50 ohm at RFIN for stage 1). The
   law is the fundamental of the next base's voltage (RFOUT's into 50 ohm for stage
   4) against the fundamental of the stage's own base, which takes in the base's own
   nonlinearity under a real drive, the collector's swing into its real load and the
   next base's loading. The next stage's collector is held at its operating point.
   The deck must find the stage within 2% of its calibrated current.
4. The fits, in ``dband/model.py``.
5. OpenVAF builds the model in the run folder, and ngspice simulates it for its
   S-parameters and a 140 GHz power sweep from -40 to +5 dBm in transient.

==================================  ==========================================================
Parameters                          Taken from
==================================  ==========================================================
g_in, f_in, q_in, and the same      abs(S11) and abs(S22) in dB from 100 to 220 GHz, the band
at the output                       weighted three times. A tank of g and q reflects as much as
                                    one of Y0^2/g and q g/Y0, and the phase of S11 picks one.
f_k, q_k                            abs(S21) in dB over the same span and weights, with the
                                    port tanks held, three tanks and an overall gain
a_in, a_1 to a_3                    each stage's base swing at 140 GHz from the ``.ac``, so each
                                    model node swings as its base does
gm4                                 the fitted S21 at 140 GHz
soft, p_soft, vsat, p (each stage)  that stage's law, fitted by its describing function (the
                                    law's fundamental for a sine drive), with the points past
                                    3 dB of compression counted a quarter
==================================  ==========================================================

The model's S21 is therefore the fitted curve, and s21_error_db is the fit's error at
140 GHz. The 3 dB bandwidth (bw_3db_ghz) is the span about the greatest S21 of the
model's whole sweep, 50 to 300 GHz on 0.1 GHz steps, over which S21 stays no more than
3 dB under that peak, with its edges interpolated. The peak is taken wherever it lies,
which today is under the band, and the bench prints where it sits (model_peak_ghz and
model_peak_db) and the span's edges (bw_low_ghz and bw_high_ghz). Should S21 stay within
3 dB of the peak up to an end of the sweep, that end is taken as the edge, so the
printed width is then a lower bound, and the bench says so on stderr. The transistors'
span is taken the same way from the chain's S21 on 0.5 GHz steps from 60 to 300 GHz
(chain_bw_ghz, chain_peak_ghz). The in-band ripple is the greatest less the least S21
from 130 to 150 GHz, on the chain's 0.5 GHz steps for the transistors (ripple_db) and on
the model's 0.5 GHz steps (model_ripple_db). The input 1 dB compression point is the
available input power at which the gain has fallen 1 dB under its value at -40 dBm.

Results
-------

The bandwidth and ripple of today's networks come first, from one run at tt
(``signoff sim signoff/tonic_dband.toml model --corner tt --out
build/runs/repairs/model_tt``, code 32). slow_cold and fast_hot will come from the next
sign-off run.

===========================================  =========  ==========================
Figure at tt                                 Source     Value
===========================================  =========  ==========================
Peak S21 of the sweep                        extracted  22.66 dB at 123.0 GHz
Peak S21 of the sweep                        model      22.50 dB at 123.3 GHz
3 dB span                                    extracted  112.24 to 143.08 GHz
3 dB span                                    model      111.63 to 143.85 GHz
3 dB bandwidth (row bw)                      model      32.22 GHz
3 dB bandwidth                               extracted  30.84 GHz
S21 at 140 GHz                               extracted  20.24 dB
S21 at 150 GHz                               extracted  18.08 dB
In-band ripple, 130 to 150 GHz               extracted  3.86 dB
In-band ripple, 130 to 150 GHz               model      3.93 dB
Model against transistors at 140 GHz                    0.031 dB
Input 1 dB compression                       model      -19.24 dBm
===========================================  =========  ==========================

The gain peaks 17 GHz under the band's centre and falls steadily across the band, so
S21 is greatest at 130 GHz (21.94 dB) and least at 150 GHz, and the 3 dB span ends at
143 GHz, short of the band's upper edge. The model's span is 1.4 GHz wider than the
transistors' (0.6 GHz at the low edge and 0.8 GHz at the high one), and its peak is
0.16 dB lower. The bandwidth meets the stretch figure of 25 GHz at tt.

Until this run, the bench took the span about the greatest S21 inside the band, which
is the band's lower edge at every corner. That read 35.89 GHz at tt in the model,
against the 32.22 GHz of the span about the amplifier's own peak. Every bandwidth and
peak in the table and paragraphs that follow was taken that way.

The figures below come from ``signoff sim signoff/tonic_dband.toml model --corner CORNER
--out build/runs/bw_model_CORNER``, one corner a run, with the lines refitted for
bandwidth (design notes, "3 dB bandwidth at fast_hot"). "Extracted" marks a figure of
the transistors, with lna_core extracted (capacitance only) and the bias blocks as
schematic, and "model" marks one of the model.

===========================================  =========  =======  =========  ========
Figure                                       Source     tt       slow_cold  fast_hot
===========================================  =========  =======  =========  ========
Code found by the calibration                extracted  33       32         32
S21 at 140 GHz (dB)                          extracted  20.617   16.463     24.452
S21 at 140 GHz (dB)                          model      20.569   16.433     24.417
Model against transistors at 140 GHz (dB)    (limit 1)  0.048    0.030      0.035
Fit error, rms over 100 to 220 GHz (dB)      model      0.176    0.094      0.287
Peak S21 inside 130 to 150 GHz (GHz)         extracted  132.0    130.0      138.0
Peak S21 inside 130 to 150 GHz (GHz)         model      132.0    130.0      137.3
3 dB span about the in-band peak (GHz)       model      118.89   112.12     126.18
                                                        to       to         to
                                                        147.98   144.94     152.86
Same, its width (GHz)                        extracted  30.04    33.33      26.79
Same, its width (GHz)                        model      29.09    32.82      26.68
S11, greatest from 130 to 150 GHz (dB)       model      -11.88   -19.22     -6.98
Input 1 dB compression (dBm)                 model      -19.47   -17.20     -18.91
Stage 1 law, 1 dB base amplitude (mV)        model      203.2    147.6      265.5
Stage 2 law, 1 dB base amplitude (mV)        model      110.4    117.1      97.7
Stage 3 law, 1 dB base amplitude (mV)        model      213.7    173.2      246.3
Stage 4 law, 1 dB base amplitude (mV)        model      164.2    133.5      231.9
===========================================  =========  =======  =========  ========

With the open stubs at the collector shorts and the networks refitted for every
crossing, the model bench in ``.ci/run`` at commit e2c88c6 gave 0.031, 0.013 and 0.016
dB against the transistors at tt, slow_cold and fast_hot, a 3 dB span about the in-band
peak of 35.91, 38.41 and 32.28 GHz and an input 1 dB compression point of -19.30, -17.47 and -18.16
dBm. The wider bandwidth comes from the gain peak, which now sits 4 to 10 GHz below the
band (design notes, "Stability at rc_slow_dev_fast_cold"). The compression bench at tt
gave -19.45 dBm on the transistors (``--out build/datasheet/compression_tt``). The
table above is from the networks before the open stubs.

With the networks of the first release run the span about the in-band peak read
26.73, 30.40 and 24.10 GHz in the model and 27.77, 30.96 and 24.58 GHz on the
transistors (``--out build/sim-model``, ``build/sim-model-sc`` and
``build/sim-model-fh``), with the model's spans 0.1 to 1.0 GHz narrower than the
transistors'. The stage laws' 1 dB points are those of the fitted laws, at the stage's
own base.

The model's S11 is fitted on magnitude alone, and its greatest in the band reads 1.3
to 2.0 dB above the transistors' (-13.91, -20.54 and -8.43 dB from the sparam bench,
``--out build/runs/bw_sparam_CORNER``), because a single tank cannot follow the
rotation of the real S11 across the band. At fast_hot the model's -6.98 dB is
therefore above the -7 dB that row s11 holds the transistors to.

Compression on the transistors
------------------------------

``make compression`` runs the same calibration, then drives the whole circuit at tt
with the found code held static from 50 ohm with a 140 GHz tone stepped from -30 to
-6 dBm of available power, 30 periods a step, and reads the output's fundamental over
the last 15 periods of each step (``benches/compression.py``, ``signoff sim
signoff/extra/tonic_dband_extra.toml compression --corner tt --out
build/runs/bw_compression_tt``, 7 minutes of one core). The model's figure is from
``build/runs/bw_model_tt``:

===========================================  =========  =======
Figure at tt                                 Source     Value
===========================================  =========  =======
Gain at -30 dBm (dB)                         extracted  20.399
Input 1 dB compression (dBm)                 extracted  -19.40
Input 1 dB compression (dBm)                 model      -19.47
===========================================  =========  =======

The two agree within 0.1 dB. With the networks of the first release run they read -19.43
and -19.72 dBm (``--out build/compression``). The compression is gradual on the
transistors: the gain is 0.45 dB down at -23 dBm and 2.93 dB down at -14 dBm, and the
output saturates near +4.1 dBm. Both sweeps step the power every few hundred picoseconds, so the bias
lines (0.7 us on the bases) hold their operating point, as they do for a modulated
signal.
Under a steady tone the bases would settle to another point over microseconds, which
neither run covers.

Under the planted fault
-----------------------

Of the two planted circuit faults, ``tests/faults/line_length_decimal.patch`` (the line
from DC block C2 to stage 3's base at 50 degrees in place of 5.0) moves every figure of
the model. The model bench ran once at tt on a copy of the project with the patch applied
and the networks of the first release run, before the refit for bandwidth (``signoff sim
signoff/tonic_dband.toml model --corner tt --out build/sim-model-fault`` in that copy,
whose run folders were then kept in this project's ``build/``):

===========================================  =========  =======  ============
Figure at tt                                 Source     Clean    Under fault
===========================================  =========  =======  ============
S21 at 140 GHz (dB)                          extracted  20.773   13.311
S21 at 140 GHz (dB)                          model      20.719   13.224
Model against transistors at 140 GHz (dB)               0.054    0.087
3 dB span about the in-band peak (GHz)       model      120.19   96.84
                                                        to       to
                                                        146.92   148.70
Same, its width (GHz)                        extracted  27.77    66.71
Same, its width (GHz)                        model      26.73    51.86
Input 1 dB compression (dBm)                 model      -19.72   -14.81
===========================================  =========  =======  ============

The fault costs 7.5 dB of gain at 140 GHz, and the lobe under the band rises to
within 3 dB of the in-band peak, so the span runs down to 97 GHz in the model. The
transistors' span runs lower still, to 82 GHz, into the lobe near 85 GHz that the model
leaves out. The model follows
the transistors within 0.1 dB at 140 GHz, and its compression point rises with the
lost gain. Row job (gain at 140 GHz after calibration, at least 16 dB) catches it at
every corner: the start-up bench on the same copy (``signoff sim
signoff/tonic_dband.toml startup --corner tt,slow_cold,fast_hot --samples 0 --out
build/startup-fault``) reads 13.18, 9.21 and 15.76 dB at tt, slow_cold and fast_hot,
against 20.62, 16.39 and 24.66 dB in the first release run on the same networks, with
every stage current still within 0.15% of 5 mA.

Limits of the model
-------------------

- The fit spans 100 to 220 GHz. The lobe near 85 GHz (16.1 dB at 86.5 GHz at tt on
  the transistors, 4.7 dB in the model) is not modelled, and far outside the span the
  model falls more slowly than the transistors (-19.7 dB against -29.3 dB at 295 GHz
  at tt, ``build/runs/bw_model_tt``).
- S12 is zero, and the laws carry no phase, so the model has no AM-PM conversion.
- Each law is taken at 140 GHz only.
