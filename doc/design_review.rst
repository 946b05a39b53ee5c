Design review
=============

The plan was read against the specification by reviewers who had no part in it, each
working concrete cases through it. The table keeps every failing case they showed, the
fix, and the test or run that covers it now. Cases 10 and 11 came from a second reading
of the plan, cases 12 to 21 from the review of the first cut, cases 22 to 28 from
the review of the corners and the drawn core, cases 29 to 33 from the review of
the plan's next part, cases 34 to 38 from the review of the differential version's
plan, cases 39 to 43 from the review of the landed stability and bias path work, and
cases 44 to 47 from later readings of the corners, the power-up orders and the mismatch
runs. The runs named for cases 1 to 11 were on
the first cut's schematic unless they say otherwise; "not run yet" means what it says.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Interstage DC coupling biases stages 2 to 4 by VBE alone, so the kit's 10% area
       sigma moves a stage by 10% against the 8% row, and the node needs a pass device
       with 0.1 V of headroom.
     - breaks bias_mismatch
     - A series cap_cmim (XC1 to XC3 in lna_core) in every interstage network, absorbed
       in the series line's match; each base has its own bias line.
     - Rows bias (met at all three corners) and bias_mismatch (10 samples at tt and at
       fast_hot). With the stages split into two Nx 5 halves bias_mismatch is met, 6.30%
       at tt and 6.88% at fast_hot; the first cut missed it (8.27% and 8.71%) for the
       cause in case 4.
   * - 2
     - StrongARM kickback on unequal sources (500 ohm against 12.5 kohm) leaves VREF
       about 100 mV under VREP at the decision and pins the code at 63.
     - breaks bias
     - The replica collector is sensed through an rppd equal to R_REF, both inputs carry
       1 pF to VCC, and a 20 fF cap on VREP matches the DAC copy's output on VREF.
     - trip bench with replica.sp's own networks, stepping the replica current by 0.1%
       through the threshold: 0.063% at tt, 0.030% at slow_cold, 0.008% at fast_hot
       (project row comparator_trip, within 0.6%).
   * - 3
     - Weak avalanche at fast_hot: stages at VCE 1.30 V run about 5% high against a
       replica at 1.07 V.
     - breaks bias_mismatch at fast_hot
     - Each stage's collector is fed through R_C/10 (49 ohm) behind its stub's short, so
       stages and replica share VCE.
     - ratio bench (project row stage_ratio, within 1%): worst stage over ten replicas
       0.53% at tt, 0.70% at slow_cold, 0.24% at fast_hot. The avalanche-free copy as
       a diagnostic has not been run yet.
   * - 4
     - R_B sized at typical beta gives only 139 mV of drop at fast_hot, and the worst of
       10 samples reaches 8.5%.
     - breaks bias_mismatch at fast_hot
     - R_B is one 49.4 kohm rppd unit, 237 mV of drop at fast_hot (433 mV at
       slow_cold, VB 1.33 V there).
     - The 10% area step was run in a scratch deck with the kit's npn13G2 card at area
       1.1: the stage moves by 2.06% at tt, not the 0.7% that 1 + D/VT predicts,
       because beta rises as the current density falls at a fifth of IKF. The stages
       are now two separately drawn halves each, and bias_mismatch is met over its 10
       samples; its margin is recorded in ``doc/mismatch_results.rst``.
   * - 5
     - VDD33 coming up 5 us after VCC and RST_N lets the search run with IDAC at zero
       and end at code 63; a missing IREF gives an arbitrary code.
     - breaks bias in that order
     - BIAS_OK (IREF flowing and the DAC output in regulation) must be high for four
       clocks before the search starts, and the search restarts if it falls. Code 0 or
       63 raises CAL_FAIL.
     - The power-up cases at tt, slow_cold and fast_hot with lna_core extracted and
       the 25-clock search, results in doc/power_up.rst (every case ends at code 31 to
       33 with CAL_FAIL low, and IREF missing leaves the search unstarted). Logic
       bench (row logic_bench, no failure): BIAS_OK falling at four
       points of the search and once after CAL_DONE, short BIAS_OK pulses, the
       four-clock wait, and CAL_FAIL at both ends of the range and nowhere else.
   * - 6
     - The planned R_C trim has the wrong sign, the avalanche term varies by corner, and
       the search always ends up to one LSB low.
     - risks bias_mismatch at tt
     - No trim. The half LSB in IDAC alone only offsets every code, so the threshold is
       raised by half an LSB instead (63 ohm in series with R_REF); the search then ends
       within half an LSB either side.
     - startup: code 32 and 0.53% at tt, 1.13% at slow_cold, 0.03% at fast_hot. The
       logic bench ends every target code from 0 to 63 where an ideal search ends (row
       logic_bench, no failure).
   * - 7
     - Stages 2 to 4 add about 1.3 dB of noise figure, not 0.5 dB.
     - cosmetic
     - Budget corrected.
     - Row nf: 7.45 dB at tt, 7.71 dB at slow_cold, 7.39 dB at fast_hot (sparam).
   * - 8
     - A global 0.2 ps step for the 140 GHz tone costs about 10^7 steps a run.
     - risks CI time
     - The tone is a repeated PWL whose points are breakpoints only inside its
       window, 0.15 ns of ring-up and 10 periods.
     - CI prints each bench's wall time; a start-up run takes about 3 minutes of one
       core at tt.
   * - 9
     - VCE ripple moves the avalanche current (0.6% of stage current at fast_hot for
       10 mV) wherever the base line has not rolled off.
     - risks ripple_1v2 at fast_hot
     - The base line's pole (R_B against 14 pF) sits at 0.23 MHz.
     - Row ripple_1v2: 0.092% at tt, 0.089% at slow_cold, 0.091% at fast_hot (ripple).
   * - 10
     - Port mu can pass while an inner stage oscillates: between stages S12 S21 is
       almost zero, so mu says nothing of a Hartley loop in Q2 near 60 GHz.
     - breaks stability
     - The case held for an early fit (every stage oscillated near 70 GHz while port mu
       passed). The stub shorts are sized together with the series RC, and the sparam
       bench cuts the chain at 11 planes (every base, collector and DC block) and
       counts encirclements of 1 by Gamma_left Gamma_right from 10 MHz to 300 GHz.
     - Project row interstage: no encirclement at any corner (sparam).
   * - 11
     - With RST_N already released, a slow VDD33 ramp can raise BIAS_OK while the DAC
       still lacks headroom; the search adds codes and holds them, and the stages run
       about 15% high with CAL_DONE high and CAL_FAIL low.
     - breaks bias in that order
     - The case held for a fixed VDD33 threshold. BIAS_OK now compares the idac node
       itself with VDD33 less 0.42 V, so it rises only with the DAC in regulation.
     - bias_dac_dc.sp, 1 ms VDD33 ramp with idac held at 2.45 V: BIAS_OK rises at 2.89 V
       (tt), 2.93 V (slow_cold), 2.85 V (fast_hot), and IDAC four clocks later is within
       0.04%, 0.004% and 0.14% of its final value. Not yet with the whole circuit.

Review of the first cut: bias and calibration
---------------------------------------------

The first cut was read with its start-up waveforms, S-parameters and a 10-sample
mismatch run. The rows below are the findings on the bias path; the signal path's rows
are kept with the signal path's work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The reset code (32) was also the calibrated code at tt, so a search that raised
       CAL_DONE without moving the code would pass job_typ, job and bias at tt.
     - risks the meaning of job_typ
     - The start-up bench prints the final code as a figure, counted only once CAL_DONE
       has risen (the same run as cal_clocks), and every mismatch run's code spread is
       recorded.
     - startup: code 33 at tt and 32 at fast_hot; codes 17 to 41 (tt) and 15 to 43
       (fast_hot) over the 10 samples of bias_mismatch, in ``doc/mismatch_results.rst``.
       A start-up run with the d_cosim library absent (a fresh clone without ``make
       cosim``, ``signoff sim signoff/tonic_dband.toml startup --corner tt``) printed no
       figure: signoff reported every row of the bench as not measured, with d_cosim's
       load failure, and exited with status 1. No deck was changed for it. The logic
       bench holds the final code of every target against an ideal search, and the
       planted logic fault (CAL_FAIL taken from the last trial code) is caught by it.
   * - 13
     - Without mismatch the search never moves, because the bias is a ratio of IREF, and
       the DAC's plus or minus 30% range is three times what mismatch needs.
     - risks bias_mismatch
     - The design notes say what the calibration corrects. The DAC now spans -16% to
       +15% in 0.5% steps.
     - bias_dac_dc.sp at tt (LSB 2.498 uA); code spreads in
       ``doc/mismatch_results.rst`` (17 to 44 at tt and 15 to 48 at fast_hot over 40
       schematic samples, 30 to 56 and 30 to 60 over the 10 extracted samples of the
       sign-off run). The logic bench moves the code to every target from 0 to 63.
   * - 16
     - Mismatch at tt: worst stage 2.3% to 8.3% over 10 samples, so the 10-sample row
       passes or fails by luck.
     - breaks bias_mismatch
     - Each stage is two separately drawn Nx 5 halves, the LSB is halved, the
       comparator pair doubled and the threshold offset carries the systematic terms.
       R_B is not raised (see the review of the split below). The replica's own draw
       is still the largest term.
     - bias_mismatch over the locked 10 samples: met on the schematic (6.30 % at tt,
       6.88 % at fast_hot), missed on the extracted core in sample 2 (12.28 % and
       13.79 % in the release run, where an earlier operating point showed the
       replica drawn 0.716 of its area); the 40-sample runs in
       ``doc/mismatch_results.rst``, on the schematic and on the extracted core
       (``build/signoff/mismatch40``), give its statistics. Still open against the aim of
       three deviations inside 7%, see "Missed limits" in the design notes.
   * - 19
     - At VDD33 = 3.6 V the dump-switch gates see 3.6 V and the model cards' SOA flags
       (3.0 V) are exceeded, unjudged.
     - risks reliability
     - Judged: no hv device sees more than the 3.6 V rail across any pair of terminals
       (hv bench, fast_hot). Recorded in the design notes.
     - hv bench at fast_hot, codes 0, 32 and 63
   * - 20
     - The mirror loop was checked only at code 32, and the power-up cases only at tt.
     - risks bias
     - The loop bench takes a code (``--at code=N``).
     - loop at codes 0, 32 and 63 at the three locked corners and the two crossed
       corners with fast HBTs and slow passives (``build/runs/settle_loop_C_codeN``,
       least 54.3 degrees, design notes). The
       power-up cases at tt, slow_cold and fast_hot with the whole circuit and the
       extracted core (``build/powerup2``) are in ``doc/power_up.rst``, every one
       running through. The 1 ms VDD33 ramp has no result yet, recorded in the same
       page.

Review of the first cut: signal path and set-up
-----------------------------------------------

The rows of the same review that concern the gain, the networks, stability and the
set-up on a fresh machine.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The gain peaked below the band (28.6 dB at 85 GHz at tt) and fell 4.4 to 5 dB
       across it, so a 3 dB span about the peak missed 140 GHz.
     - breaks bw (stretch)
     - The network fit carries gain-shape terms: S21 outside the band under the
       band's greatest, and S21 at 100 GHz at least 1 dB under the band's least. The
       shaping cost 0.07 dB of least S21 at slow_cold in the fit model.
     - sparam on the extracted core (datasheet runs, ``build/datasheet/sparam_CORNER``):
       peak at 131.8 GHz (tt), 128.8 GHz (slow_cold, 1.2 GHz under the band) and 138.0
       GHz (fast_hot); S21 at 100 GHz 14.25, 12.53 and 15.27 dB, under the band's least
       at every corner. The lobe near 87 GHz stays 5.5 dB under the peak at tt (7.4 dB
       at fast_hot). bw from the model bench: 26.73, 30.40 and 24.10 GHz, each span
       holding 140 GHz, missed the stretch figure of 25 GHz at fast_hot; after the
       refit with a floor on the span the release run gives 29.09, 32.82 and 26.68 GHz
       (``doc/model.rst``). The S21 plots from 10 MHz to 300 GHz are in the
       datasheet.
   * - 15
     - S21 at slow_cold is 14.93 dB at 150 GHz; current density is the strong lever
       and the area sensitivity of the bias works against it.
     - breaks s21 at slow_cold
     - The device bench (``make device``, ``doc/device.rst``) gives MAG, fT, fmax, NFmin
       and beta against density at the three corners. Four attempts are recorded in
       the design notes: the first cut, the split device with refitted networks, a
       high-pass interstage, and the refit on the extracted core. The analysis there
       puts 16 dB out of reach at 0.5 mA an emitter with Q 15 lines.
     - row s21 at every corner on the extracted core: 18.10 / 13.87 / 22.23 dB at tt /
       slow_cold / fast_hot (sparam, release run, with slow_cold from the rerun after
       the plane decks' fix); slow_cold stays in
       signoff/pending with its attempts.
   * - 17
     - mu is least at 23 to 28 GHz (1.016 to 1.018), where it is 1/abs(S22), and
       extraction will move it.
     - watch
     - Read again on the extracted core.
     - sparam on the extracted core: mu 1.0144 / 1.0137 / 1.0153 at tt / slow_cold /
       fast_hot, with no interstage encirclement (release run, slow_cold from the rerun
       after the plane decks' fix). At the crossed corner with fast HBTs and slow
       passives at -20 C mu is 0.529, listed in
       ``doc/crossed_corners.rst``.
   * - 18
     - The line model's loss resistor across each section inductor makes Q fall as 1/f
       (7 at 300 GHz), so the stability tests above the band lean on damping a real line
       lacks.
     - risks stability
     - lines.sp takes ``line_q=1``: the loss resistor in series with each section
       inductor and bypassed, so Q is 15 at 140 GHz and rises on either side (17.8 at
       280 GHz).
     - ``make lineq`` on the extracted core: mu 1.0141 / 1.0133 / 1.0151 and no
       encirclement at tt / slow_cold / fast_hot (``doc/rf_chain.rst``), run before
       the lines were refitted for bandwidth and not run again since.
   * - 21
     - On a fresh clone ``make typ`` stopped with "No module named 'skrf'", because only
       .ci/run installed requirements.txt.
     - breaks the README's promise
     - make builds a virtual environment under build/venv from requirements.txt and
       puts its bin folder first on PATH; .ci/run checks the tools and calls make test
       alone.
     - A fresh clone with an empty HOME ran ``make typ`` to its figures (it built the
       logic and the environment, then sparam at tt printed s21_min_db 19.26 dB on the
       first cut's schematic) in 4 minutes.

Review of the split-stage change
--------------------------------

The change (two Nx 5 halves a stage, R_B raised 1.6 times, a smaller DAC range and LSB,
a larger comparator pair) was reviewed before it was built. The split, the DAC and the
comparator were found sound and are built; the R_B raise is not.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - slow_cold, VDD33 3.0 V: with R_B raised 1.6 times VB reaches 1.60 V at
       mid-scale and the helper gate 2.62 to 2.69 V, above BIAS_OK's 2.58 V threshold,
       so the search never starts.
     - breaks bias at slow_cold
     - R_B stays at 49.4 kohm. Even so the helper gate reaches 2.50 V at code 63 at
       slow_cold, 0.50 V below VDD33 against BIAS_OK's 0.42 V, so there is no room to
       raise R_B with this helper.
     - loop bench at slow_cold, codes 0, 32 and 63, printing the helper gate and
       VDD33 less the idac node (table "Headroom at 3.0 V" in the design notes)
   * - S2
     - The replica is one Nx 1 instance common to all four stages. An error model
       with the simulated sensitivities puts the worst of four stages at 9.2% at
       fast_hot (99.87th percentile) even with R_B raised.
     - breaks bias_mismatch
     - Not fixed in the circuits: a replica averaged over several separately drawn
       devices changes the architecture and needs its own review. Tried on a scratch
       copy as attempt 3 in the design notes.
     - the 40-sample mismatch runs in ``doc/mismatch_results.rst``
   * - S3
     - With R_B raised the mirror loop slows about 1.6 times and a bit may not settle
       in its clock.
     - risks bias
     - Falls away with R_B unchanged. Each bit now has two settle clocks, which the
       series RC on node x needs at tt.
     - loop bench at every corner; start-up bench at tt, slow_cold and fast_hot
       (``build/runs/settle_C``)
   * - S4
     - The helper's source at 1.6 to 1.7 V at slow_cold puts VSB above the hv model's
       1.6 V flag.
     - cosmetic
     - Falls away with R_B unchanged (VB 1.33 V at slow_cold, code 32).
     - hv bench

Review of the corners, the drawn core, the model and the logic
---------------------------------------------------------------

The landed design was read with lna_core extracted and after calibration: its
netlists, the layout picture, the pending list with the attempts behind it, the crossed
corners and the device tables, with the sparam bench rerun at slow_cold and at
rc_slow_dev_fast_cold and ``make typ`` run on a fresh copy. Case 28 came from the
sign-off log of the same run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - A fresh copy's ``make typ`` stopped with "there is no file
       build/layout/lna_core.gds", because typ did not build the layout that the
       configuration names. cal, powerup, crossed and model had the same gap.
     - breaks the README's first command
     - Every target that simulates depends on the GDS, which is a file target rebuilt
       when a layout script or a circuit changes. ``make corners`` and ``make lineq``
       now run past a row that misses (s21 at slow_cold), which stopped them at
       slow_cold.
     - ``doc/fresh_clone.rst``: make typ and make cal from fresh clones, run to their
       figures.
   * - 23
     - With the HBTs at bcs and the passives at wcs at -20 C, mu was under 1 from 72 to
       138 GHz (0.529), S22 above 0 dB from 74 to 83 GHz (+0.77 dB) and S11 -3 dB, so a
       pad or package reflection near 80 GHz could start an oscillation.
     - breaks unconditional stability at a crossing
     - An open quarter-wave stub at each collector short shorts it in the band, so the
       series RC beside it damps from about 60 to 130 GHz; the core's collector shorts
       shrank to 0.1 to 0.6 pF and the networks were refitted for mu and for no
       reflection gain at eleven corners (design notes, attempts 4 to 8).
     - sparam at all eleven corners, extracted (``doc/crossed_corners.rst``, "Every
       crossing with the open stubs"): mu at least 1.0025 and no port above -0.31 dB
       from 10 MHz to 300 GHz. Rows crossed_stability and crossed_output_reflection
       of ``signoff/extra/tonic_dband_extra.toml`` on the worst crossing.
   * - 24
     - Row s21 at slow_cold, 13.87 dB after four attempts, is out of reach at 0.5 mA an
       emitter with Q 15 lines; cutting the collector drop gave only 0.64 dB.
     - row out of reach
     - out_of_reach in the locked limits of s21 and core_s21, with the four attempts.
       The rows stay measured and printed. The open stubs took 0.25 dB more at 150 GHz
       (13.62 dB).
     - s21 and core_s21 at every corner in every CI run.
   * - 25
     - Row bias_mismatch misses in sample 2 (12.28% at tt, 13.79% at fast_hot), and a
       larger base-line degeneration with the headroom found in the helper and the DAC
       at 3.0 V has not been tried.
     - breaks bias_mismatch
     - Attempt 4: the helper at 120u/0.45u, the DAC's devices four times as wide and
       BIAS_OK's limit lower, which leave 0.14 V at code 63 at slow_cold and 3.0 V,
       spent on an R_B unit 14% longer. Two crossed corners (BIAS_OK at
       rc_fast_dev_slow_hot, the mirror loop at fast_cold_high) stop it there. On the
       schematic's fixed draws it took 0.6 to 0.8 points off mean + 3 sigma (design
       notes, attempt 4).
     - bias_mismatch at tt and fast_hot in every CI run, with both drawn blocks
       extracted, and the 40-sample runs in ``doc/mismatch_results.rst``.
   * - 26
     - The 1 ms VDD33 ramp with the whole circuit had no result, and make lineq and make
       hv had not been run with the design of the time.
     - risks bias at power-up and reliability at 3.6 V
     - Run and recorded.
     - ``doc/power_up.rst`` (the ramp), ``doc/rf_chain.rst`` (lineq with the open
       stubs), design notes "Device voltages at 3.6 V" (hv).
   * - 27
     - CI took 30 and 32 minutes on a clean clone against its 30-minute aim, the
       start-up bench alone 999 s.
     - risks CI
     - The start-up bench's largest step is 10 ns, with the same figures and every
       sample kept. KLU halved it again but stopped one mismatch sample, so it was
       taken out (design notes, "Run time of the start-up bench"). With both drawn
       blocks extracted CI went over the aim again (33 min 56 s and 187 minutes of
       CPU at commit 9ac2a4c). A shorter tone window in the start-up bench, largest
       steps in the calibration and trip transients and the configurations run at
       once brought it to 25 min 9 s and 140 minutes of CPU at commit 74d4332
       (design notes, "Start-up bench slower with the drawn bias path").
     - The wall times that make test prints.
   * - 28
     - The ratio bench's operating point converged only through ngspice's transient
       fallback at slow_cold, and row stage_ratio was read from it.
     - risks stage_ratio
     - ``.option itl1=400`` in the ratio bench: dynamic gmin stepping completes at
       every corner.
     - stage_ratio at every corner, with no stepping failure in its run logs.

Review of the plan's next part
------------------------------

The plan's next part (stability at every crossing, the bias path drawn, standby) was
read against the specification, the built netlists, the design notes and the kit's
npn13G2 card before it was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - A draft allowed 0.5 dB of S21 at slow_cold for the damping, but row job reads
       16.32 dB there, 0.32 dB of margin.
     - breaks row job
     - At most 0.15 dB at 140 GHz at slow_cold, a floor in every fit
       (``--job-floor``).
     - job at every corner: 16.25 dB at slow_cold with the open stubs, 0.07 dB under
       the same deck before them (``build/runs/damp_startup_slow_cold``).
   * - 30
     - A series RC from collector to ground or a parallel RC in a base loads the band
       nearly as much as 80 GHz, and mu was under 1 into the band.
     - risks the stability aim and row job
     - Damping that is reactive in the band: an open quarter-wave stub at each
       collector short, so the existing series RC damps only below the band.
     - the crossed sparam runs and job at slow_cold, as for case 23 and 29.
   * - 31
     - No corner put the bcs HBT at -20 C with both rails high, where VCE and gain are
       highest.
     - risks the stability aim
     - rc_slow_dev_fast_cold_high and fast_cold_high added to make crossed.
     - sparam at both (mu 1.0025 and 1.0575), and the bias path's benches at both
       (``doc/crossed_corners.rst``).
   * - 32
     - After calibration the NMOS copy pair reaches every stage one for one and had no
       matching rule, and a draft redrew the sense caps that lna_core holds.
     - breaks bias_path's LVS; risks bias and bias_mismatch
     - bias_path is drawn by layout/bias_path.tcl: XMN1 to XMN4 in one common-centroid
       group A B C D D C B A with dummies, the DAC's bit units spread in one array with
       dummies at its ends, and the comparator pair in drain pairs A B B A with dummies.
       The sense caps stay in lna_core, and XCdum was resized on the trip bench with
       the bias path extracted (``doc/layout.rst``, "Kickback balance").
     - ``signoff run signoff/bias_path.toml``: DRC, LVS, the row bias_path_cal at every
       corner and two layout faults; every whole-circuit bench simulates both blocks
       extracted.
   * - 33
     - In standby each HBT saturates, outside the card's fitted range, and the header
       recharge would draw about 100 mA from a rail shared with logic.
     - risks the isolation row; wake budget misstated
     - Not yet built. The standby mode comes after the bias path.
     - Not yet run.
   * - 34
     - A short cap at each collector centre tap of a pair would short its common-mode
       RC from a few hundred MHz up, so the common mode would see the differential
       networks with Cbc + Cn of feedback and no loss in the band (k 0.93 at typ and
       0.73 at bcs -20 C at 150 GHz with 8 fF).
     - breaks common-mode mu and Scc21
     - No short cap and no open stub at the tap. R_C/10 to VCC and a series RC to
       ground load the common mode, and each pair's two base-short caps meet at a
       common node with its own rppd to ground, which the differential mode does not
       see (design notes, "Common-mode gain with the tap's loads alone").
     - Rows diff_mu_cm and diff_cm_gain of ``signoff/tonic_dband_diff.toml`` at every
       corner (sparam_diff), and ``make crossed-diff`` at the eight crossings, where
       Scc21 is -1.05 dB or less after the common mode was added to the fit (it had
       reached +2.5 and +3.3 dB at the fast, cold crossings; design notes,
       "Common-mode gain at the fast, cold crossings").
   * - 35
     - Single-ended networks a side would mismatch a side's Nx = 5 device, which wants
       about twice the impedance, and a half circuit with -Cn alone leaves out the 2Cn
       from each node to ground.
     - breaks Sdd21; costs match and noise margin
     - The networks are fitted anew on lna_pair's differential half circuit, -Cn across
       base and collector and 2Cn from each to ground, one set a side
       (``design/rf_match.py --pair``, ``circuits/networks_diff.sp``).
     - Rows diff_s21, diff_s11, diff_s22 and diff_nf at every corner (sparam_diff).
   * - 36
     - Near full neutralisation the gain moves about 1 dB/fF of Cbc, and Cbc follows the
       10% area draw of each instance while Cn does not, so channel gain and mode
       conversion would spread far past their budget.
     - breaks channel match and mode conversion
     - Cn is about half of Cbc (4.0 fF), where the gain moves 0.24 dB/fF, and the
       channel rows are budgeted with the Cbc and density draws.
     - Rows channel_gain, channel_phase, mode_conversion and diff_bias_mismatch on the
       channel bench's 10 samples at tt, which also prints both modes' mu a sample.
       channel_gain is met (0.460 dB) and channel_phase is not (8.98 degrees) in
       ``.ci/run`` at commit 9e597fd (lna_core_diff as schematic, bias_path extracted):
       the stage devices' own area draws move the phase through more than Cbc, which the
       budget left out (design notes, "Channel match over mismatch").
   * - 37
     - With HBTs at bcs, caps at wcs and -20 C an 8 fF Cn plus its sidewall and wires
       exceeds Cbc, and k falls to 0.74.
     - breaks differential mu at the fast, cold crossings
     - Cn of 1.58 um square, 4.0 fF, so that 1.1 Cn plus the crossing wires stays under
       5.5 fF, Cbc of a side drawn three sigma small at bcs -20 C.
     - Row diff_mu at every corner, and row crossed_diff_stability of ``make
       crossed-diff`` at both fast, cold crossings: differential mu 1.0160 and 1.0167
       after calibration, lna_core_diff as schematic (``build/crossed_diff``,
       ``doc/crossed_corners.rst``).
   * - 38
     - The differential benches at the single-ended configuration's CPU time would take
       CI past 120 minutes on 2 cores and 30 minutes on 8.
     - breaks the CI limits
     - The differential configuration is held to about 70 CPU minutes on the slower of
       the two machines measured, its wide sweeps are coarse outside the band, and the
       Cn fault is aimed at a short bench of the chain at fixed bias.
     - Each bench's summed run time, printed by ``make test``, and the README's table.
   * - 39
     - The model bench took its 3 dB bandwidth about the greatest S21 inside the band,
       which is the band's lower edge while the gain peaks at 120 to 126 GHz, so it
       read 35.9 GHz at tt.
     - stretch row bw read high
     - bw_3db_ghz is the span within 3 dB of the greatest S21 of the sweep, and the
       in-band ripple and the peak are printed beside it.
     - Stretch row bw at every corner (model bench) and the model's tests; 32.22 GHz in
       the model and 3.86 dB of ripple at tt (design notes, "3 dB bandwidth taken about
       the in-band peak").
   * - 40
     - The locked out_of_reach entries of rows s21 and core_s21 were sentences, which
       signoff reads as paths, so a release run could not let the rows stand.
     - blocks a release
     - One record file an attempt, ``doc/attempts/s21_slow_cold_1.rst`` to ``_4.rst``,
       the fourth with the analysis, named by the locked limits.
     - ``signoff run --release`` on every configuration; its verdicts are in the
       README.
   * - 41
     - One circuit fault stood in the whole circuit's configuration after the comparator
       pair's fault moved to the bias path's layout, against two that the specification
       asks for.
     - a part of the specification unbuilt
     - A second circuit fault, stage 4's base stub ending on stage 3's bias node in
       rf_chain.sp (``tests/faults/stage4_stub_on_bs3.patch``), aimed at the ratio
       bench.
     - The faults check of ``signoff/tonic_dband.toml`` (row stage_ratio). On a patched
       copy at tt the ratio bench read 43.9% against 0.39% unpatched (lna_core
       extracted), and ``.ci/run`` at commit 9e597fd caught it.
   * - 42
     - ``make extract`` wrote the extracted netlist and printed nothing more, while the
       specification's daily interface gives extracted S-parameters.
     - an interface of the specification short
     - ``make extract`` then runs the core bench at tt, prints least S21, S21 at 140 GHz,
       S11 and S22 in the band and writes ``build/touchstone/lna_core_extracted_tt.s2p``.
     - ``make extract`` on the tree (core bench, tt, extracted lna_core): 18.08 dB,
       20.24 dB, -16.92 dB and -13.65 dB.
   * - 43
     - The gain peaks 14 to 20 GHz under the band, so the in-band ripple is 3.0 to 3.9 dB
       and the customary bandwidth suffers.
     - loses flatness; no row broken
     - The differential networks are fitted with the ripple as a term, aiming at 2 dB or
       less at every corner without giving up least Sdd21. The single-ended networks
       keep theirs, and the model bench prints it.
     - The ripple printed by sparam_diff at every corner, and by the model bench for the
       single-ended amplifier (3.86, 4.76 and 3.14 dB, extracted). The differential
       ripple is 1.74 dB at tt and 0.75 dB at fast_hot but 3.00 dB at slow_cold
       (sparam_diff, lna_core_diff as schematic, ``.ci/run`` at 9e597fd), where a lower
       ceiling costs least Sdd21, so the aim is not met there (design notes, "In-band ripple of
       the differential gain at slow_cold").
   * - 44
     - No bench ran typical devices at 85 C, where S21 misses (14.06 dB, 13.56 dB on
       low rails).
     - breaks s21 off the locked corners
     - Out of reach with four recorded attempts (design notes).
     - Row crossed_gain_typ_hot in ``make crossed``, listed pending.
   * - 45
     - Slow process at 85 C: VB at 1.9 V and the helper's body effect left the DAC
       under BIAS_OK's limit, so no search ran.
     - breaks cal_time
     - Helper body on VB, isolated p-well; R_B 44.2 k.
     - Rows cal_time_slow_hot, bias_slow_hot.
   * - 46
     - Late VDD33 or IREF, or rails ramped over 100 us: BIAS_OK rose before the DAC
       carried current, or with VCC too low for the shifters.
     - breaks bias
     - DAC-live and VCC detectors in BIAS_OK; cal_sar waits fourteen clocks.
     - Rows order_code_*, order_bias_*.
   * - 47
     - Row bias_mismatch takes the worst of 10 draws; over 40 samples each stage's
       \|mean\| + 3 sigma reaches 9.74 % at fast_hot.
     - breaks bias across mismatch
     - None that keeps the replica at one tenth; listed pending.
     - Rows stage1_mismatch to stage4_mismatch, make corners.
