# tonic-dband

tonic-dband is a D-band low-noise amplifier IP in IHP SG13G2 for the receive path of a
130 to 150 GHz backhaul chip. Four common-emitter npn13G2 stages are matched with series
lines and shorted shunt stubs, and the stubs also carry each stage's bias. Every bias line
ends in a series RC to ground, which gives each node real loss below the band and keeps
the amplifier unconditionally stable from 10 MHz to 300 GHz. In the band an open
quarter-wave stub shorts the end of each collector stub, so the RC there damps up to
just below the band, where the fast, cold device has the most gain, and mu stays above
1 at every crossing of process, supply and temperature that we run. At power-up a
successive-approximation search trims a current DAC until a replica HBT at one tenth of a
stage draws 0.5 mA, and a beta-helper mirror holds every stage at ten times that.

```
 VCC 1.2 V --+--------------+--------------+--------------+------------- collector stubs
             |              |              |              |
 RFIN -|C|- M0 - Q1 - M1 -|C|- Q2 - M2 -|C|- Q3 - M3 -|C|- Q4 - M4 -|C|- RFOUT
             |              |              |              |
             +-- R_B -------+-- R_B -------+-- R_B -------+-- R_B ------- base stubs
                                     |
 IREF 20 uA -> bias_dac --IDAC--> mirror (Q_ref, helper) --VB--+-- 10 R_B -- replica (1/10) -- R_C -- VCC
       |           ^                                                                   |
       +-- 20 uA copy through R_REF from VCC -- VREF --> comparator <-- VREP ----------+
                   |                                       |
             level shifters <-- code[5:0] <-- cal_sar <-- decision      (CLK 10 MHz, RST_N)

 drawn: lna_core = stages, DC blocks, replica, R_C, R_REF, sense caps, mirror
        bias_path = bias_dac, comparator, six level shifters
```

M0 to M4 are lumped line models with Q = 15 at 140 GHz, outside the drawn core. |C| is a
cap_cmim DC block; every interstage network has one, so each base has its own bias line.

The calibration corrects mismatch and nothing else. IDAC, the 20 uA reference copy and
the replica's current are all ratios of IREF, and R_C and R_REF are the same rppd unit,
so process, supply and temperature cancel, and without mismatch the search ends at
mid-scale, at code 32 at the locked corners and 32 to 34 at every crossing run.
With mismatch it takes out Q_ref's
own area draw, the DAC's and the copy's mirrors, R_C against R_REF and the comparator's
offset; over the 10 samples of the mismatch rows the code ran from 24 to 44 at tt and 20
to 46 at fast_hot (`.ci/run` at commit a89378c, both drawn blocks extracted). It cannot see a stage's
area draw against the replica's, which is what the mismatch rows measure.

## Results

Every analog figure below is taken after calibration on the whole circuit with both
drawn blocks, lna_core and bias_path, extracted from their layouts (capacitance only),
from `.ci/run` on a clean clone at commit a89378c (`make test`, which runs `signoff run`
on `signoff/tonic_dband.toml`, `signoff/core.toml` and `signoff/bias_path.toml`; their
tables are `build/signoff/NAME/spec/table.md`). The matching networks are lumped
models, and the logic's buffers and cal_sar's simulation view are the kit's standard
cells from their SPICE netlists, which have no layout here, so the table's netlist
column reads "schematic" for the decks that hold them. The row of each stage's current
over 40 samples is the one figure not from `.ci/run`: it comes from the mismatch bench
of `signoff/extra/tonic_dband_extra.toml` (`make corners`, run `build/runs/m_mis40b`) on
the same netlists.
The bench in the last column is `startup` (the whole circuit in transient with cal_sar
in d_cosim, then a 140 GHz tone), `sparam` (its own calibration, then `.sp` and
`.noise` with the found code), `core` (the drawn core with its networks and the DAC's
nominal current), `ripple`, `loop` (Tian's method), `trip` (the comparator on the
replica's own source networks), `ratio` (the stages against the replica at one code),
`model` (its own calibration, then the Verilog-A model fitted to the calibrated
circuit and simulated; `doc/model.rst`), `logic` (cal_sar's testbench and reset test in
Icarus) or `flow` (cal_sar through the stock OpenROAD flow; `doc/logic.rst`). The
datasheet (`doc/datasheet.rst`) has the same rows with their plots.

| Row | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| Gain at 140 GHz, transient (job) | >= 16 dB | 20.09 dB | 16.24 dB | 23.34 dB | startup |
| S21, least from 130 to 150 GHz | >= 16 dB | 18.07 dB | **13.61 dB** | 22.04 dB | sparam |
| S21 of the core alone with its networks (core_s21) | >= 16 dB | 18.07 dB | **13.61 dB** | 22.02 dB | core |
| Stage current error on the drawn bias path, lna_core as schematic (bias_path_cal) | <= 8 % | 0.41 % | 0.07 % | 0.16 % | bias_path |
| S11, greatest from 130 to 150 GHz | <= -7 dB | -16.9 dB | -19.2 dB | -12.1 dB | sparam |
| Noise figure at 140 GHz | <= 10 dB | 7.88 dB | 8.23 dB | 7.71 dB | sparam |
| mu, least from 10 MHz to 300 GHz | > 1 | 1.0516 | 1.0472 | 1.0567 | sparam |
| Interstage encirclements of 1 (11 planes) | 0 | 0 | 0 | 0 | sparam |
| Stage current error | <= 8 % | 0.41 % | 0.07 % | 0.16 % | startup |
| Stage current error, worst of 10 mismatch samples | <= 8 % | 4.82 % (sample 9) | | 5.47 % (sample 9) | startup |
| Each stage's current error, \|mean\| + 3 sigma over 40 samples (stage*_mismatch) | <= 8 % | **8.28 %** (stage 3) | 7.66 % (stage 3) | **9.74 %** (stage 4) | mismatch |
| Final code over the 10 samples | | 24 to 44 | | 20 to 46 | startup |
| Calibration time | <= 40 clocks | 35 | 35 | 35 | startup |
| Stage 1 current for 10 mV on VCC | <= 1 % | 0.102 % | 0.099 % | 0.102 % | ripple |
| Stage 1 current for 10 mV on VDD33 | <= 1 % | 0.254 % | 0.246 % | 0.243 % | ripple |
| Total power | <= 55 mW | 26.9 mW |  |  | startup |
| Mirror loop phase margin | >= 45 deg | 87.5 deg | 92.6 deg | 78.4 deg | loop |
| Comparator trip against balance | within 0.6 % | 0.092 % | 0.169 % | -0.051 % | trip |
| Stage current over ten replicas, worst | within 1 % | 0.34 % | 0.46 % | 0.13 % | ratio |
| Model S21 at 140 GHz against the transistors | <= 1 dB | 0.031 dB | 0.013 dB | 0.016 dB | model |
| Input 1 dB compression, model (stretch) | >= -22 dBm | -19.22 dBm | -17.47 dBm | -18.19 dBm | model |
| 3 dB bandwidth about the greatest S21 of the sweep, model (stretch, release run) | >= 25 GHz | 32.22 GHz | 32.94 GHz | 30.47 GHz | model |
| Where the gain peaks, transistors (release run) | | 123.0 GHz | 120.0 GHz | 126.5 GHz | model |
| In-band ripple, greatest less least S21 from 130 to 150 GHz, transistors (release run) | | 3.86 dB | 4.76 dB | 3.14 dB | model |
| Failures of the logic's self-checking testbench | 0 | 0 | | | logic |
| Unknown outputs after reset, Icarus | 0 | 0 | | | logic |
| Routing and DRC violations of cal_sar after the stock flow | 0 | 0 | | | flow |
| Worst setup slack, slow and fast Liberty, 5 % derate | >= 0 ns | 78.17 ns | | | flow |
| Worst hold slack, slow and fast Liberty, 5 % derate | >= 0 ns | 0.108 ns | | | flow |

That run measured every row, with 21 of 22 rows of the whole circuit met, the bias
path's row met and all seven planted faults caught, and exited 0. It took 14 min 35 s
on an otherwise idle machine with 8 cores and 85 minutes of CPU (84 user, 1 sys), so
about 45 minutes on 2 cores. Earlier runs of the same kind took longer on other
machines of the same kind: the `.ci/run` at commit 74d4332 took 25 min 9 s and 140
minutes of CPU.

The `.ci/run` on a clean clone at commit 5e3447f, with the differential version's
configuration beside the others, gave the same figures for every row of the three
single-ended configurations, caught all seven planted faults (the second circuit fault,
stage 4's base stub on stage 3's bias node, and the differential Cn fault among them)
and exited 0. It took 33 min 42 s on the same kind of idle 8-core machine and 198
minutes of CPU (196 user, 2 sys), so about 100 minutes on 2 cores, which is over the 30
minutes aimed at on 8 cores. The whole circuit's configuration sets the length: its
benches took 25.8 minutes and its three faults 6.3 minutes while the differential
configuration ran beside it at the same priority. Running the other configurations at
a lower priority shortened the whole circuit's benches but let the starved runs outlive
signoff's wall-time limits, so that was taken out again (design notes, "Configurations
at a lower priority timed out in CI"). The last `.ci/run`, on a clean clone at commit
9e597fd, which differs from 5e3447f only in documents, exited 0 with the same figures
and faults in 36 min 3 s and 203 minutes of CPU (202 user, 2 sys). The run at commit
7bd9a73, after the two sparam benches' plane loops were joined into one helper, exited
0 with the same differential figures in 31 min 17 s and 177 minutes of CPU (176 user,
1 sys), still over the 30-minute aim. The run at commit 7ae8306, which adds the rows at
typical process at 85 C to the configuration outside CI and changes nothing that CI
runs, exited 0 with the same figures and faults in 15 min 34 s and 89 minutes of CPU
(88 user, 1 sys) on an otherwise idle 8-core machine.

The bandwidth, peak and ripple rows marked "release run" come from `signoff run
signoff/tonic_dband.toml --release` on a clean clone at commit 2cf27c0, which takes the
3 dB span about the gain's own peak, wherever it lies. The span about the greatest S21
inside the band, which the rows gave before, read 35.89 GHz at tt because the gain
peaks under the band. Every other row of that run gave the figures above to the table's
digits.

Figures in bold miss their limit and stand in `signoff/pending` with their reason; the
design notes (`doc/design_notes.rst`) record the attempts at each. S21 at slow_cold is
out of reach at this current density with lines of Q 15 (four attempts), and so is S21
at typical process at 85 C, which misses with 14.06 dB at 1.2 V and 3.3 V, 13.56 dB with
both rails low and 14.44 dB with both high (sparam bench of
`signoff/extra/tonic_dband_extra.toml`, both drawn blocks extracted, after calibration,
`make crossed`; four attempts). Row
bias_mismatch, the worst of 10 samples, is met, but the stage current misses 8% across
mismatch: over 40 samples of the mismatch bench each stage's |mean| + 3 sigma reaches
9.74% at fast_hot and 8.28% at tt (7.66% at slow_cold), the worst stage's mean + 3 sigma
9.98% and 8.62%, and two samples of 40 at fast_hot miss 8% (8.58% and 8.77%; rows
stage1_mismatch to stage4_mismatch, `doc/mismatch_results.rst`, listed in
`signoff/pending`). The
crossed corners (`doc/crossed_corners.rst`) add three misses outside the locked
corners, two from the slow HBTs' gain and that one, also listed there. The slow HBTs at
85 C miss S21 and noise figure whatever the passives and rails, at the slow process
corner itself too: there the start-up bench's gain at 140 GHz is 9.16 dB at 1.2 V and
3.3 V and 8.64 dB at 1.08 V and 3.0 V (both drawn blocks extracted, after calibration),
and with fast passives S21 is 7.14 dB and the noise figure 10.45 dB; the device's MAG
there bounds four stages at 10.2 dB, so that miss is out of reach. All fourteen corners that we run
are stable, with no port reflecting with gain from 10 MHz to 300 GHz. BIAS_OK rises
and the search ends in 35 clocks, with every stage within 0.78%, at each of these
crossings, run once each with both drawn blocks extracted and no mismatch: typical,
slow and fast process (each with its own HBT and passive corners) at -20 C and at 85 C
with VCC at 1.08 or 1.32 V and VDD33 at 3.0 or 3.6 V (24 runs), the eight crossed
corners of the table there, typical process at 85 C on nominal, low and high rails,
and slow process at 85 C on nominal and low rails (mismatch bench,
`doc/crossed_corners.rst`, "Every crossing with the drawn bias path").

## Still open at release

`signoff run CONFIG --release` was run once on each configuration, each on a clean
clone with ../shared beside it:

| Configuration | Commit | Verdict | Why |
|---|---|---|---|
| `signoff/tonic_dband.toml` | 2cf27c0 | SIGNOFF OPEN, exit 0 | row s21 misses at slow_cold and stands as out of reach; faults 3 of 3 caught |
| `signoff/core.toml` | 2cf27c0 | SIGNOFF OPEN, exit 0 | row core_s21 misses at slow_cold and stands as out of reach |
| `signoff/bias_path.toml` | 2cf27c0 | SIGNOFF PASS | |
| `signoff/tonic_dband_diff.toml` | d99f31b | SIGNOFF FAIL, exit 1 | rows channel_gain and channel_phase missed there, and a release lets no open row stand that is not out of reach; since the common-mode refit channel_gain is met and channel_phase still misses, so a release would still fail |

Neither OPEN is a sign-off, since only SIGNOFF PASS is one. The single-ended amplifier
stays open while rows s21 and core_s21 miss, and the differential version fails its
release while the channel rows miss.

Rows s21 and core_s21 carry `out_of_reach` in the locked limits, with their four
recorded attempts (`doc/attempts/`), so a release run lets them stand. They are still measured and
printed with their figure (13.61 and 13.61 dB at slow_cold today) and stay in `signoff/pending`,
because the stages' current density, which the replica's one-tenth ratio fixes, and
lines of Q 15 leave at most about 16.2 dB for four stages at 150 GHz at slow_cold.
No other row may stand at a release. The bias path (bias_dac, the comparator and the
level shifters) is drawn and signed off on its own (`signoff/bias_path.toml`), and row
bias_mismatch is met over its 10 samples with both drawn blocks extracted, but the stage
current misses 8% across mismatch: each stage's |mean| + 3 sigma over 40 samples reaches
9.74% at fast_hot (`doc/mismatch_results.rst`). The replica's single Nx 1 emitter-area
draw, common to the four stages, sets it, and the one recorded attempt that meets the
spread (four replica devices) takes the replica off one tenth of a stage's current,
which the specification names, so the miss stands in `signoff/pending`. The
slow HBTs' misses, hot and cold, are listed there too, under keys of the project's own,
and so is S21 at typical process at 85 C, a row of `signoff/extra/tonic_dband_extra.toml`
that is out of reach for the cause of row s21. The hot miss stands because it is out of
reach by the device's MAG (three recorded attempts), and it occurs at the slow process
corner at 85 C itself.

In the differential version row channel_phase misses (8.83 degrees of sigma against 5)
after four recorded attempts, and stands in `signoff/pending` with them. It is a row of
the project's own configuration with no out_of_reach list, so it blocks that
configuration's release. The slow HBTs at 85 C with fast passives miss the differential
gain and noise figure too (crossed_diff_gain_hot).

## Differential version

tonic_dband_diff is the same amplifier for a phased-array receive channel, with 100 ohm
differential ports. Each stage is a pair of npn13G2 Nx = 5, the two halves that a
single-ended stage already has, one a side at 2.5 mA. Two cross-coupled cap_cmim Cn of
4 fF, each from a collector to the opposite base, cancel about half of each side's
base-collector capacitance in the differential mode, which raises a stage's available
gain by 0.7 to 0.9 dB at the slow corners. A pair draws 5 mA, so the replica, the
mirror, bias_path and cal_sar are the single-ended amplifier's, unchanged, and every
emitter still runs at 0.5 mA.

```
               VCC --- R_C/10 ---+--- tap (series RC to ground, no short cap)
                                 |
                  collector stub p    collector stub n
                        |                   |
 RFINP -|C|- M0p - bp  Qp  cp --- M1p -|C|- ...  pairs 2 to 4 ... - M4p -|C|- RFOUTP
                     \   /
                      Cn         Cn from cp to bn and from cn to bp
                     /   \
 RFINN -|C|- M0n - bn  Qn  cn --- M1n -|C|- ...  pairs 2 to 4 ... - M4n -|C|- RFOUTN
                  |                   |
           base stub p, base stub n: each its own short cap, series RC and 2 R_B from VB;
           the two short caps meet at a node with its own rppd to ground

 VB, IREF, calibration: replica, mirror, bias_path and cal_sar of the single-ended amplifier
```

The collector stubs of a pair meet at a centre tap, a virtual ground in the
differential mode, where the pair's 5 mA enters through one R_C/10, so the stages'
VCE still tracks the replica's. The tap has no short cap, so R_C/10 and a series RC to
ground load the common mode alone. The base stubs stay one a side, each with its own
base resistor of 2 R_B, because bases joined at DC would split a pair's current by the
two devices' area draws. Their two short caps meet at a node with a 390 ohm rppd to
ground, which the differential mode does not see and which damps the common mode. The
networks M0 to M4 are one set a side, fitted on the pair's differential half circuit
(`design/rf_match.py --pair`, `circuits/networks_diff.sp`).

### Results

The figures come from `.ci/run` on a clean clone at commit a89378c (`make test`, whose
`signoff run signoff/tonic_dband_diff.toml` table is
`build/signoff/tonic_dband_diff/spec/table.md`), after calibration unless a row says
otherwise, with lna_core_diff as its schematic (estimated wire loads; it is not drawn
yet) and bias_path extracted from its layout. The benches are `startup_diff` (power-up,
calibration with cal_sar in d_cosim, then 140 GHz from two 50 ohm sources in
antiphase), `sparam_diff` (calibration, then a four-port .sp converted to mixed mode,
.noise from the 100 ohm differential source at 290 K, and the interstage test of every
cut pair in both modes), `channel` (calibration and a .sp at 140 GHz in each of 10
mismatch samples, with a coarse wide sweep for both modes' mu), `ripple` and `loop` on
the differential top, and `chain_diff` (the chain at the DAC's nominal current, no
calibration).

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Differential gain at 140 GHz, transient (diff_job_typ, diff_job) | >= 16 dB | 22.08 dB | 18.26 dB | 25.12 dB | startup_diff |
| Pair current error (diff_bias) | <= 8 % | 0.41 % | 0.07 % | 0.16 % | startup_diff |
| Calibration time (diff_cal_time) | <= 40 clocks | 35 | 35 | 35 | startup_diff |
| Total power (diff_power) | <= 55 mW | 26.85 mW | | | startup_diff |
| Sdd21, least from 130 to 150 GHz (diff_s21) | >= 16 dB | 20.67 dB | 16.24 dB | 24.64 dB | sparam_diff |
| Sdd21 at 140 GHz | | 22.25 dB | 18.42 dB | 25.28 dB | sparam_diff |
| In-band ripple of Sdd21 (aim 2 dB) | | 1.73 dB | **3.00 dB** | 0.75 dB | sparam_diff |
| Noise figure at 140 GHz (diff_nf) | <= 10 dB | 7.08 dB | 7.40 dB | 6.98 dB | sparam_diff |
| Sdd11, greatest in the band (diff_s11) | <= -7 dB | -12.5 dB | -15.3 dB | -8.9 dB | sparam_diff |
| Sdd22, greatest in the band (diff_s22) | <= -7 dB | -8.7 dB | -9.8 dB | -8.0 dB | sparam_diff |
| mu of the differential mode, 10 MHz to 300 GHz (diff_mu) | > 1 | 1.0163 | 1.0160 | 1.0167 | sparam_diff |
| mu of the common mode (diff_mu_cm) | > 1 | 1.0516 | 1.0472 | 1.0568 | sparam_diff |
| Scc21, greatest from 10 MHz to 300 GHz (diff_cm_gain) | <= 0 dB | -10.12 dB | -8.19 dB | -9.45 dB | sparam_diff |
| Interstage encirclements, both modes, 11 cut pairs (diff_encirclements) | 0 | 0 | 0 | 0 | sparam_diff |
| Pair current error, worst of 10 samples (diff_bias_mismatch) | <= 8 % | 7.55 % (sample 3) | | | channel |
| Sigma of Sdd21 at 140 GHz over 10 samples (channel_gain) | <= 0.5 dB | 0.448 dB | | | channel |
| Sigma of its phase (channel_phase) | <= 5 deg | **8.83 deg** | | | channel |
| Sdd21 over Scd21 at 140 GHz, least of 10 samples (mode_conversion) | >= 20 dB | 26.1 dB (sample 1) | | | channel |
| Pair 1 current for 10 mV on VCC (diff_ripple_1v2) | <= 1 % | 0.078 % | 0.073 % | 0.077 % | ripple |
| Pair 1 current for 10 mV on VDD33 (diff_ripple_3v3) | <= 1 % | 0.218 % | 0.212 % | 0.207 % | ripple |
| Mirror loop phase margin (diff_mirror_pm) | >= 45 deg | 90.5 deg | 94.9 deg | 82.7 deg | loop |
| Sdd21 of the chain at the nominal bias (chain_s21) | >= 16 dB | 20.67 dB | 16.24 dB | 24.60 dB | chain_diff |

The comparator's trip and the stage-to-replica ratio are judged in the single-ended
configuration (rows comparator_trip and stage_ratio of `signoff/tonic_dband.toml`),
because the replica block and the bias path are the same cells. A planted circuit fault
lands one Cn on its own side's base (`tests/faults/cn_on_own_base.patch`), which takes
the chain's least Sdd21 at slow_cold from 16.27 to 12.19 dB (commit 5e3447f), and row
chain_s21 catches it.

Row channel_phase misses and stands in `signoff/pending`. The stage devices' own 10%
area draws move the channel's phase, 3.3 to 4.6 degrees for 10% of a side's area, and
calibration cannot see them. Sides of five separately drawn Nx = 1 devices meet the row
but cost 1.6 dB of Sdd21 at slow_cold, and a refit for them reaches 15.3 dB, so row
diff_s21 is kept (design notes, "Channel match over mismatch", attempts 1 to 4). The
least Sdd21 at slow_cold clears 16 dB by 0.24 dB, and the in-band ripple there is 3.0
dB against the aim of 2 dB (design notes, "In-band ripple of the differential gain at
slow_cold"). At the eight crossed corners of `make crossed-diff` both modes are stable
and Scc21 stays under 0 dB, while the slow HBTs at 85 C give 7.7 dB of Sdd21, as in the
single-ended amplifier (`doc/crossed_corners.rst`).

Each bench's CPU time, from the runs' summed time in a run of the configuration alone
on an otherwise idle 8-core machine (`signoff run signoff/tonic_dband_diff.toml -j 6`
at commit 83f7c50), whose whole run took 39.9 CPU minutes by `time`. This is the
machine whose single-ended `.ci/run` took 140 CPU minutes at commit 74d4332.

| Bench | Runs | CPU time |
|---|---|---|
| startup_diff | 3 | 382 s |
| sparam_diff | 3 | 564 s |
| channel | 10 | 1072 s |
| ripple | 3 | 317 s |
| loop | 3 | 24 s |
| chain_diff | 3 | 9 s |
| fault cn_on_own_base | 3 | 7 s wall |
| whole configuration | | 39.9 minutes |

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff
help`). It runs the benches at the corners and mismatch samples of
`signoff/tonic_dband.limits.toml` and holds each figure to its limit. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list.

## Set-up and daily use

On a fresh machine with the kit under `$PDK_ROOT`, the stock OpenROAD flow under
`$FLOW_HOME`, and ngspice, Verilator, Icarus Verilog, OpenVAF, Magic, Netgen, KLayout,
OpenROAD, Yosys and signoff on the path, two commands do all the set-up and checking:

    make typ     # calibration, then S21, S11, noise figure and power at typical
    make test    # pytest, then signoff run on every configuration in signoff/

Both first build the logic for d_cosim, lna_core's GDS and a Python environment under `build/venv` from
`requirements.txt` (numpy, scipy, scikit-rf, matplotlib, pytest), whose `bin` folder make
puts first on the path, so that signoff's command benches run in it too. `.ci/run`
checks that the tools are there and calls `make test`. Every target that simulates builds
what its configuration names first, so a fresh clone's `make typ` and `make cal` run to
their figures (`doc/fresh_clone.rst`).

| Target | What it does |
|---|---|
| `make typ` | sparam bench at tt: calibration, then S21, S11, noise figure, mu and power |
| `make diff` | the differential version's sparam_diff bench at tt: calibration, then Sdd21, Sdd11, Sdd22, noise figure, mu of both modes, Scc21 and power |
| `make corners` | sparam at every corner, the start-up transient over 10 mismatch samples at tt and fast_hot, the mismatch bench over 40 samples at tt, slow_cold and fast_hot with its statistics and the per-stage rows stage1_mismatch to stage4_mismatch, and the model bench at every corner with a Touchstone file of the calibrated amplifier for each (`build/touchstone/`) |
| `make cal` | start-up transient at tt: final code, stage currents, gain at 140 GHz |
| `make powerup CORNER=C` | start-up with VDD33 late, VCC late, IREF missing and reset in the search (`doc/power_up.rst`) |
| `make powerup-ramp CORNER=C` | start-up with VDD33 and IREF ramped over 1 ms, over two hours of one core |
| `make crossed` | each block's shortest bench at eight crossed corners (`doc/crossed_corners.rst`) |
| `make crossed-diff` | the differential version's sparam_diff and chain_diff benches at the same eight crossed corners (`doc/crossed_corners.rst`) |
| `make hv` | largest terminal voltages of every hv MOS at fast_hot, codes 0, 32 and 63 |
| `make device` | the stage device alone against current density: fT, fmax, MAG, NFmin, beta (`doc/device.rst`) |
| `make lineq` | sparam at every corner with the lines' Q held at 15 or above up to 300 GHz (`doc/rf_chain.rst`) |
| `make cosim` | builds cal_sar for d_cosim with Verilator (`build/cosim`) |
| `make logic` | cal_sar's self-checking testbench around a loop model, and its reset test, in Icarus (`doc/logic.rst`) |
| `make flow` | cal_sar through the stock OpenROAD flow with sg13g2_stdcell: DRC and setup and hold slack at the slow and fast corners |
| `make test` | pytest and signoff run, then signoff/pending and each bench's wall time |
| `make gds` | builds lna_core's GDS from `layout/lna_core.tcl` (`build/layout/lna_core.gds`) and bias_path's from `layout/bias_path.tcl` (`build/layout/bias_path.gds`), each when its script, the layout tools or its own circuits have changed, and the bias path's extracted netlist with its parallel MOS fingers merged (`build/extracted/bias_path.merged.spice`), which the benches simulate |
| `make layout` | `make gds`, then DRC and LVS of lna_core and bias_path through signoff (`doc/layout.rst`) |
| `make extract` | the extracted lna_core netlist, capacitance only (`build/extracted/lna_core.spice`), then the core bench at tt on it, printing S21 (least in the band and at 140 GHz), S11 and S22 in the band and writing `build/touchstone/lna_core_extracted_tt.s2p`; the bias path's netlist comes with `make gds` |
| `make datasheet` | fresh runs under `build/datasheet`, then the plots of `doc/datasheet.rst` (S-parameters, noise figure, mu, calibration, compression) |
| `make model` | the model bench at tt: the Verilog-A model fitted to the calibrated circuit and simulated, printing S21 against the transistors, the 3 dB bandwidth and the input 1 dB compression point (`doc/model.rst`) |
| `make compression` | the transistors' own input 1 dB compression point at 140 GHz and tt, outside CI (`doc/model.rst`) |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: lna_stage, replica, mirror, lna_core, lines, networks (generated by `design/rf_match.py`), rf_chain, bias_dac, comparator, level_shifter, bias_path (the last three as one drawn cell), tonic_analog and the top level tonic_dband; for the differential version lna_pair, lna_core_diff, networks_diff (generated by `design/rf_match.py --pair`), rf_chain_diff, tonic_analog_diff and tonic_dband_diff |
| `rtl/` | cal_sar in SystemVerilog, its d_cosim wrapper, `cal_logic.sp` (its simulation view behind the kit's standard cells), the Verilator build, and in `tb/` its testbench, loop model and reset test |
| `flow/cal_sar/` | cal_sar's configuration, constraints and run script for the stock OpenROAD flow |
| `benches/` | ngspice decks and the command benches' drivers |
| `dband/` | measurement code (S-parameters, mu, noise figure, interstage test, ripple, loop gain) |
| `design/` | the network fit that writes `circuits/networks.sp` |
| `signoff/` | the configurations of the whole circuit, of the differential version and of the two drawn blocks, the copies of the locked limits, the pending list, and in `extra/` the runs outside CI |
| `model/` | the Verilog-A model of the amplifier, built by OpenVAF in the model bench's run folder |
| `doc/` | the datasheet and its plots, design notes, the design review table, the model, the calibration logic, the power-up runs, the mismatch runs, the crossed corners, the stage device, the RF chain and the layout |
| `layout/` | the Magic scripts of lna_core and bias_path, the size reader, the kit PCells they read, the EXTBlock fix, the finger merge of the extracted bias path and the pictures' generator |
| `tests/` | pytest tests, with the inputs we wrote in `tests/cases/`, and the planted faults in `tests/faults/` |
