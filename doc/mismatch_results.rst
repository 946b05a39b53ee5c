Mismatch runs
=============

Each run below draws the kit's mismatch libraries with fixed seeds (sample k uses
seed k), calibrates from power-up with cal_sar in d_cosim, and reads every stage's
collector current 6.5 us after the rails and reset are ready. The figure is the worst of
the four stages' errors against 5 mA in each sample. The first-cut, split and
four-device runs are on the schematic, and were made while cal_sar still took two
clocks a bit (19 clocks in all). The extracted runs have lna_core extracted from its
layout, the lines refitted for bandwidth and three clocks a bit.

Two benches are used. ``startup`` is the bench of the locked rows (bias_mismatch takes
its 10 samples at tt and at fast_hot). ``mismatch`` is the same deck without the 140 GHz
tone and with the time step held under 10 ns instead of 1 ns, so a sample takes about
1 minute of one core instead of 3. It still runs the whole circuit on transistors and
the real search, and its codes and currents match the start-up bench's sample for
sample (the 10 shared samples at tt and at fast_hot agree to five digits). It leaves out
the gain figure and nothing else. The fast_hot run below was made with a 20 ns step
ceiling, before a tt sample stopped with "timestep too small" at that step (see the
design notes); its 10 samples shared with the start-up bench agree just as well.
``make corners`` runs both, and ``python3 -m
dband.mismatch`` prints the statistics below from their logs.

Statistics
----------

The mean, deviation and worst are those of the worst stage's error over the samples.
"Mean + 3 sigma" is the figure we aim to keep inside 7%.

.. list-table::
   :header-rows: 1
   :widths: 22 10 8 8 8 14 10 10

   * - Run
     - Corner
     - Samples
     - Mean
     - Sigma
     - Worst (sample)
     - Mean + 3 sigma
     - Codes
   * - first cut, startup
     - tt
     - 10
     - 4.63%
     - 2.02%
     - 8.27% (5)
     - 10.68%
     - 28 to 37
   * - first cut, mismatch
     - fast_hot
     - 10
     - 5.63%
     - 2.15%
     - 8.71% (3)
     - 12.09%
     - 26 to 38
   * - split, startup
     - tt
     - 10
     - 4.06%
     - 1.64%
     - 6.30% (2)
     - 8.99%
     - 17 to 41
   * - split, startup
     - fast_hot
     - 10
     - 4.62%
     - 1.79%
     - 6.88% (2)
     - 9.98%
     - 15 to 43
   * - split, mismatch
     - tt
     - 40
     - 3.45%
     - 1.53%
     - 6.30% (2)
     - 8.03%
     - 17 to 44
   * - split, mismatch
     - fast_hot
     - 40
     - 4.03%
     - 1.75%
     - 6.88% (2)
     - 9.26%
     - 15 to 48
   * - four-device replica (scratch), mismatch
     - tt
     - 20
     - 2.61%
     - 1.43%
     - 7.20% (1)
     - 6.89%
     - 25 to 41
   * - four-device replica (scratch), mismatch
     - fast_hot
     - 20
     - 2.89%
     - 1.55%
     - 7.36% (1)
     - 7.55%
     - 24 to 39
   * - extracted, startup (release run)
     - tt
     - 10
     - 4.25%
     - 3.29%
     - 12.28% (2)
     - 14.13%
     - 30 to 54
   * - extracted, startup (release run)
     - fast_hot
     - 10
     - 4.94%
     - 3.63%
     - 13.79% (2)
     - 15.82%
     - 30 to 56
   * - extracted, mismatch
     - tt
     - 40
     - 3.91%
     - 2.24%
     - 12.28% (2)
     - 10.64%
     - 15 to 54
   * - extracted, mismatch
     - fast_hot
     - 40
     - 4.54%
     - 2.55%
     - 13.79% (2)
     - 12.18%
     - 13 to 56
   * - both blocks extracted, attempt 4, mismatch
     - tt
     - 40
     - 3.38%
     - 1.63%
     - 7.33% (36)
     - 8.26%
     - 15 to 48
   * - both blocks extracted, attempt 4, mismatch
     - fast_hot
     - 40
     - 3.91%
     - 1.91%
     - 8.67% (36)
     - 9.64%
     - 15 to 49
   * - both blocks extracted, helper body on VB, 44.2 k R_B, mismatch
     - tt
     - 40
     - 3.73%
     - 1.71%
     - 7.70% (36)
     - 8.87%
     - 17 to 48
   * - both blocks extracted, helper body on VB, 44.2 k R_B, mismatch
     - fast_hot
     - 40
     - 4.34%
     - 2.03%
     - 9.31% (36)
     - 10.42%
     - 14 to 51
   * - both blocks extracted, helper body on VB, 44.2 k R_B, mismatch
     - slow_hot
     - 10
     - 3.35%
     - 0.97%
     - 4.37% (9)
     - 6.26%
     - 24 to 48
   * - both blocks extracted, helper body on VB, 44.2 k R_B, mismatch
     - slow_hot_low
     - 10
     - 3.34%
     - 0.87%
     - 4.44% (6)
     - 5.97%
     - 24 to 48
   * - both blocks extracted, DAC-live and VCC detectors, fourteen-clock wait, mismatch
     - tt
     - 40
     - 3.48%
     - 1.71%
     - 7.13% (36)
     - 8.62%
     - 18 to 44
   * - both blocks extracted, DAC-live and VCC detectors, fourteen-clock wait, mismatch
     - slow_cold
     - 40
     - 3.20%
     - 1.52%
     - 6.66% (36)
     - 7.76%
     - 18 to 43
   * - both blocks extracted, DAC-live and VCC detectors, fourteen-clock wait, mismatch
     - fast_hot
     - 40
     - 4.06%
     - 1.98%
     - 8.77% (36)
     - 9.98%
     - 15 to 46

The first cut's codes are in 1% steps and the split design's in 0.5% steps, so their
spreads are not comparable code for code. The split design also draws its random numbers
in another order (it has more instances), so sample k of the first cut is not sample k
of the split design.

Codes
-----

First cut, startup, tt, 10 samples (samples 1 to 10):
28 37 31 30 31 35 32 31 28 33.

First cut, mismatch, fast_hot, 10 samples: 28 38 30 29 31 36 31 30 26 34. Its worst
sample (8.71%, sample 3) is the start-up bench's figure of the sign-off run.

Split design, startup, tt, 10 samples: 32 32 31 28 32 41 22 17 32 33.

Split design, startup, fast_hot, 10 samples: 31 31 31 27 32 43 19 15 32 33.

Split design, mismatch, tt, 40 samples: 32 32 31 28 32 41 22 17 32 33 28 31 32 30 31 29 41 24 26 28 28 44 21
39 33 32 28 28 35 31 32 28 24 24 32 31 27 28 29 34.

Split design, mismatch, fast_hot, 40 samples: 31 31 31 27 32 43 19 15 32 33 28 31 31 28
31 29 41 24 24 27 28 48 19 38 33 30 28 25 35 30 30 27 22 21 32 30 24 25 27 35.

Four-device replica (scratch copy, attempt 3 in the design notes), mismatch, tt, 20
samples: 32 31 33 31 33 28 35 29 38 25 30 31 41 25 28 37 38 26 31 38.

Four-device replica, mismatch, fast_hot, 20 samples: 33 31 32 31 32 27 33 28 38 24 30
30 39 24 27 36 37 25 31 38.

Extracted core, mismatch, tt, 40 samples (``signoff sim
signoff/extra/tonic_dband_extra.toml mismatch --corner tt,fast_hot --samples 40 -j 4
--out build/signoff/mismatch40``): 35 54 31 48 40 30 35 34 35 33 44 38 48 28 38 21 29
37 26 31 32 36 34 26 41 37 34 15 28 30 30 26 33 33 38 25 35 35 30 28. Its first 10
samples are the release run's start-up samples, code for code.

Extracted core, mismatch, fast_hot, 40 samples: 37 56 30 50 42 30 35 34 35 32 48 39 48
27 38 20 29 38 25 30 32 35 34 25 43 38 33 13 26 28 29 24 32 32 38 23 35 34 28 26.

On the extracted core one sample of 40 misses 8% at tt (sample 2, 12.28%) and two at
fast_hot (sample 2, 13.79%, and sample 11, 9.18%).

With the core redrawn for the open stubs at the collector shorts, the same run on a
fresh clone (``make corners``, commit be2cc0a, ``--out build/signoff/mismatch40``) gave
codes 35 54 31 48 41 31 36 33 36 31 44 38 48 28 38 24 27 38 28 30 31 38 34 25 43 35 33
15 28 29 32 25 31 32 38 26 33 32 29 30 at tt and 37 56 29 48 43 31 36 33 35 31 47 38
49 27 38 22 27 39 27 29 31 37 34 24 44 36 32 14 27 27 32 23 30 31 38 24 33 32 28 28 at
fast_hot. The redrawn core's netlist lists the devices in another order again, so some
samples draw other values. Mean, sigma and mean + 3 sigma are 4.12%, 2.24% and 10.83%
at tt and 4.60%, 2.54% and 12.22% at fast_hot. Sample 2 misses at tt (12.13%), and
samples 2, 11 and 35 at fast_hot (13.64%, 8.63% and 8.32%).

With the helper and DAC headroom and the 55.7 k R_B unit (attempt 4 in the design
notes), the extracted core's netlist lists the helper's twelve fingers as instances of
their own, so the seeds draw other values again. Extracted core, mismatch, tt, 40
samples (``--out build/runs/b_mis40``): 25 33 28 25 35 41 22 35 30 33 39 31 30 25 24 48
35 28 32 32 32 38 37 40 32 32 32 28 28 28 33 25 35 23 25 22 35 24 15 32. Fast_hot: 25 34
25 24 37 44 21 35 27 33 39 30 31 24 24 48 35 26 32 31 32 37 38 40 32 31 33 28 27 28 34
24 35 20 24 19 35 22 12 31. Mean, sigma and mean + 3 sigma are 3.32%, 1.33% and 7.31%
at tt and 3.85%, 1.55% and 8.51% at fast_hot, and no sample misses 8%. The schematic
draws the same values before and after the change. There, 10 samples at tt give codes
28 28 37 29 31 41 20 22 28 35 before and 30 28 35 30 31 41 21 22 30 35 after, and at
fast_hot 28 27 37 28 30 44 18 19 28 35 before and 28 28 36 28 30 44 19 19 28 35 after.

Without mismatch the search ends at code 33 at tt and 32 at fast_hot. No sample came
near either end of the range, and none raised CAL_FAIL.

What the figures show
---------------------

The worst stage's error is set by two terms. Each stage follows its own two halves'
area draws (7.1% sigma of area, about 1.4% of current), and all four stages follow the
replica's single Nx 1 draw (10% of area, about 2% of current). The second term is common
to the four stages and is now the larger one. A simple error model with these
sensitivities, the comparator's offset, the copy and R_C to R_REF terms and half an LSB
of quantisation predicts mean + 3 sigma of 8.0% at tt and 9.2% at fast_hot, as
measured. With the replica averaged over four separately drawn devices, the same model
predicts 6.1% at tt and 6.9% at fast_hot, and 20 samples of a scratch copy gave 6.89%
and 7.55%. The stages' mean error across the samples is -0.9% at tt and -0.8% at
fast_hot against +0.14% and +0.05% without mismatch; its cause is not traced.

On the extracted core the 40-sample mean + 3 sigma is 10.6% at tt and 12.2% at
fast_hot. The same seeds draw other values there, because the extracted netlist lists
the devices in another order, and sample 2, whose replica is drawn about 2.8 sigma
small, alone raises sigma by about a quarter. Without it mean + 3 sigma is 9.1% at tt
and 10.6% at fast_hot, and the 39 other samples stay within 7.1% and 9.2%. Whether the layout's own wiring adds to the spread was not run apart.

With the bias path drawn, the R_B unit 14% longer and the helper and the DAC widened
(attempt 4 in the design notes), both blocks extracted and the bias path's parallel
fingers merged, 40 samples of the mismatch bench (``build/runs/bp_mis40_tt`` and
``bp_mis40_fh``, commit 36984a3) give the last two rows of the table. The codes at tt
are 28 34 24 21 35 48 21 39 31 33 39 28 32 24 24 48 32 22 33 35 32 36 37 39 30 28 35 26
27 26 38 22 35 26 20 22 30 24 15 25, and at fast_hot 27 33 24 18 35 48 19 40 30 33 40
26 32 23 20 49 32 19 33 35 32 37 38 41 30 28 34 24 24 25 38 20 34 24 19 19 28 24 15 24.
The first 10 samples, which are the row's, reach 6.27% at tt and 7.33% at fast_hot
(sample 4 at both), so row bias_mismatch is met. Samples 18 and 36 miss 8% at
fast_hot (8.10% and 8.67%), no sample misses at tt, and none raised CAL_FAIL or came
near either end of the code range.

With the helper's body on VB and the R_B unit at 44.2 k (design notes, "Calibration
never ran at the slow process at 85 C"), the same 40 samples (``signoff sim
signoff/extra/tonic_dband_extra.toml mismatch --corner tt,fast_hot --samples 40 -j 4
--out build/runs/m_mis40``) give the last rows of the table but two. Every sample's
code lies within two of the earlier run's, so the samples draw the same values and the
rows compare sample for sample. The codes at tt are 28 34 25 21 35
48 21 39 31 32 39 26 31 25 24 48 32 20 33 35 31 38 38 40 31 28 36 23 25 24 35 20 35 26
19 22 30 24 17 26, and at fast_hot 25 33 24 17 35 48 18 40 29 32 39 24 30 24 21 51 32
17 33 35 30 38 39 42 30 28 35 21 21 23 36 19 34 24 16 18 28 22 14 25. The shorter unit
degenerates the area draws less, and mean + 3 sigma rises by 0.6 points at tt and 0.8
at fast_hot. Three samples at fast_hot miss 8% (samples 18, 29 and 36, with 8.97%,
8.19% and 9.31%), none at tt. The row's own 10 samples, from the start-up bench
(``--out build/runs/m_su10``), reach 5.97% at tt (sample 4, code 21) and 7.31% at
fast_hot (sample 4, code 17), so row bias_mismatch is still met. The last two rows are
10 samples at the slow process with its own passives at 85 C, on nominal and on low
rails (``--corner slow_hot,slow_hot_low --samples 10 --out build/runs/m_mis10_sh``),
where BIAS_OK rose and the search ended in 25 clocks in every sample. No sample raised
CAL_FAIL or came near either end of the code range.

Each stage across mismatch
--------------------------

The specification asks for each stage's current within 8% of 5 mA across mismatch,
which holds at three sigma, so the rows stage1_mismatch to stage4_mismatch of
``signoff/extra/tonic_dband_extra.toml`` take |mean| + 3 sigma of each stage's signed
error over 40 samples at tt, slow_cold and fast_hot. The last three rows of the table
are that run, on today's design with the DAC-live and VCC detectors in BIAS_OK and
cal_sar's fourteen-clock wait (``signoff sim signoff/extra/tonic_dband_extra.toml
mismatch --corner tt,slow_cold,fast_hot --samples 40 -j 5 --out build/runs/m_mis40b``,
both drawn blocks extracted). Each stage's own figures:

==========  ======  ======  ======  =================
Corner      Stage   Mean    Sigma   |Mean| + 3 sigma
==========  ======  ======  ======  =================
tt          1       -0.13%  2.57%   7.83%
tt          2       -0.05%  2.61%   7.87%
tt          3       -0.28%  2.67%   **8.28%**
tt          4       -0.06%  2.73%   **8.24%**
slow_cold   1       -0.11%  2.34%   7.12%
slow_cold   2       -0.05%  2.33%   7.05%
slow_cold   3       -0.26%  2.47%   7.66%
slow_cold   4       -0.05%  2.51%   7.57%
fast_hot    1       -0.17%  2.96%   **9.06%**
fast_hot    2       -0.06%  3.09%   **9.32%**
fast_hot    3       -0.34%  3.10%   **9.63%**
fast_hot    4       -0.08%  3.22%   **9.74%**
==========  ======  ======  ======  =================

So the stage current misses 8% across mismatch at tt and at fast_hot, and the miss
stands in ``signoff/pending``. Two samples of 40 at fast_hot miss 8% outright (samples
18 and 36, 8.58% and 8.77%), none at tt or slow_cold. The first 10 samples, the seeds
of row bias_mismatch, reach 4.82% at tt (sample 9) and 5.47% at fast_hot (sample 9).
The bias path has more devices than in the runs above, each taking a draw of the seed,
so these samples draw other values and do not compare with them sample for sample.
Every sample ended its search in 35 clocks and none raised CAL_FAIL. The codes at tt
are 32 36 26 26 34 44 24 34 30 35 36 28 28 28 26 43 34 24 31 36 28 40 44 44 34 34 38 28
23 24 32 23 30 24 22 22 34 24 18 30, at slow_cold 32 35 26 26 32 42 26 34 30 34 36 28 28
28 24 40 32 24 30 35 28 39 43 42 32 34 36 28 24 24 32 22 30 24 22 22 34 24 18 30, and at
fast_hot 30 35 23 24 34 46 20 34 28 34 36 24 28 26 24 46 32 20 30 35 27 40 44 44 31 34 38
27 20 22 30 20 30 22 18 18 32 22 15 28.
