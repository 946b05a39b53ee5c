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
140 GHz. The 3 dB bandwidth is the span about the greatest S21 inside 130 to 150 GHz
over which S21 stays no more than 3 dB under it, with its edges interpolated on 0.1
GHz steps of the model. A span that leaves out 140 GHz prints 0, with a line on stderr
that gives the span. The input 1 dB compression point is the available input power at
which the gain has fallen 1 dB under its value at -40 dBm.

Results
-------

All figures come from ``signoff sim signoff/tonic_dband.toml model --corner CORNER
--out build/sim-model`` (``build/sim-model-sc`` at slow_cold and ``build/sim-model-fh``
at fast_hot), and ``make model`` gave the same figures at tt again
(``build/signoff/tonic_dband.sim.model``). "Extracted" marks a figure of the
transistors, with lna_core extracted (capacitance only) and the bias blocks as
schematic, and "model" marks one of the model.

===========================================  =========  =======  =========  ========
Figure                                       Source     tt       slow_cold  fast_hot
===========================================  =========  =======  =========  ========
Code found by the calibration                extracted  33       32         32
S21 at 140 GHz (dB)                          extracted  20.773   16.528     24.825
S21 at 140 GHz (dB)                          model      20.719   16.496     24.796
Model against transistors at 140 GHz (dB)    (limit 1)  0.054    0.032      0.029
Fit error, rms over 100 to 220 GHz (dB)      model      0.207    0.096      0.303
Peak S21 inside 130 to 150 GHz (GHz)         extracted  132.0    130.0      137.5
Peak S21 inside 130 to 150 GHz (GHz)         model      131.9    130.0      136.9
3 dB span (GHz)                              model      120.19   113.92     127.03
                                                        to       to         to
                                                        146.92   144.32     151.14
3 dB bandwidth (GHz)                         extracted  27.77    30.96      24.58
3 dB bandwidth (GHz)                         model      26.73    30.40      **24.10**
S11, greatest from 130 to 150 GHz (dB)       model      -12.10   -16.81     -6.77
Input 1 dB compression (dBm)                 model      -19.72   -17.29     -19.32
Stage 1 law, 1 dB base amplitude (mV)        model      204.9    149.1      263.5
Stage 2 law, 1 dB base amplitude (mV)        model      111.1    116.6      98.5
Stage 3 law, 1 dB base amplitude (mV)        model      210.2    169.0      243.2
Stage 4 law, 1 dB base amplitude (mV)        model      162.9    132.7      234.1
===========================================  =========  =======  =========  ========

The bandwidth at fast_hot misses the specification's stretch figure of 25 GHz, which
gates nothing, and the transistors' own span (from the chain's S21 on 0.5 GHz steps,
printed as chain_bw_ghz) misses it there too. The model's spans are 0.5 to 1 GHz
narrower than the transistors'. The stage laws' 1 dB points are those of the fitted
laws, at the stage's own base.

The model's S11 is fitted on magnitude alone, and its greatest in the band reads 1.9
to 2.7 dB above the transistors' (-14.77, -19.24 and -8.67 dB from the sparam bench,
as the README records), because a single tank cannot follow the rotation of the real
S11 across the band. At fast_hot the model's -6.77 dB is therefore above the -7 dB
that row s11 holds the transistors to.

Compression on the transistors
------------------------------

``make compression`` runs the same calibration, then drives the whole circuit at tt
with the found code held static from 50 ohm with a 140 GHz tone stepped from -30 to
-6 dBm of available power, 30 periods a step, and reads the output's fundamental over
the last 15 periods of each step (``benches/compression.py``, ``signoff sim
signoff/extra/tonic_dband_extra.toml compression --corner tt --out build/compression``,
7 minutes of one core):

===========================================  =========  =======
Figure at tt                                 Source     Value
===========================================  =========  =======
Gain at -30 dBm (dB)                         extracted  20.545
Input 1 dB compression (dBm)                 extracted  -19.43
Input 1 dB compression (dBm)                 model      -19.72
===========================================  =========  =======

The two agree within 0.3 dB. The compression is gradual on the transistors: the gain
is 0.45 dB down at -23 dBm and 3.05 dB down at -14 dBm, and the output saturates
near +4.1 dBm. Both sweeps step the power every few hundred picoseconds, so the bias
lines (0.7 us on the bases) hold their operating point, as they do for a modulated
signal.
Under a steady tone the bases would settle to another point over microseconds, which
neither run covers.

Under the planted fault
-----------------------

The planted circuit fault (``tests/faults/line_length_decimal.patch``, the line from
DC block C2 to stage 3's base at 50 degrees in place of 5.0) moves every figure of the
model. The model bench ran once at tt on a copy of the project with the patch applied
(``signoff sim signoff/tonic_dband.toml model --corner tt --out
build/sim-model-fault`` in that copy, whose run folders were then kept in this
project's ``build/``):

===========================================  =========  =======  ============
Figure at tt                                 Source     Clean    Under fault
===========================================  =========  =======  ============
S21 at 140 GHz (dB)                          extracted  20.773   13.311
S21 at 140 GHz (dB)                          model      20.719   13.224
Model against transistors at 140 GHz (dB)               0.054    0.087
3 dB span (GHz)                              model      120.19   96.84
                                                        to       to
                                                        146.92   148.70
3 dB bandwidth (GHz)                         extracted  27.77    66.71
3 dB bandwidth (GHz)                         model      26.73    51.86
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
against 20.62, 16.39 and 24.66 dB in the sign-off run that the README records, with
every stage current still within 0.15% of 5 mA.

Limits of the model
-------------------

- The fit spans 100 to 220 GHz. The lobe near 85 GHz (15.0 dB at tt on the
  transistors, 2.9 dB in the model) is not modelled, and far outside the span the
  model falls more slowly than the transistors (-19.3 dB against -29.9 dB at 295 GHz
  at tt).
- S12 is zero, and the laws carry no phase, so the model has no AM-PM conversion.
- Each law is taken at 140 GHz only.
