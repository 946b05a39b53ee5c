tonic-dband datasheet
=====================

tonic-dband is a low-noise amplifier for the receive path of a 130 to 150 GHz
wireless-backhaul chip in IHP SG13G2. At typical it gives at least 18.1 dB of gain
across the band with a noise figure of 7.9 dB at 140 GHz, from 27 mW. At slow_cold the
gain falls to 13.6 dB at 150 GHz, and with typical devices at 85 C to 14.1 dB (13.6 dB
with both rails low), short of the specification's 16 dB in both cases (see "Results").
With the slow process at 85 C the gain at 140 GHz is 9.2 dB (8.6 dB with both rails
low) and the noise figure misses 10 dB, a miss listed as out of reach.

Four common-emitter npn13G2 stages carry the signal, each at 5 mA. They are matched
with series lines and shorted shunt stubs, and the stubs also carry each stage's bias.
Every bias line ends in a series RC to ground, which damps each node below the band
and keeps the amplifier unconditionally stable from 10 MHz to 300 GHz. In the band an
open quarter-wave stub shorts the end of each collector stub, so the RC there damps up
to just below the band, which holds mu above 1 at every crossing of process, supply and
temperature that was run. RFIN and RFOUT
are AC-coupled inside the IP, and each pad sits at ground through a 2 kohm rppd, so a
neighbour that is not at 0 V must be AC-coupled too.

The IP sets its own bias. At power-up a successive-approximation search in the
calibration logic trims a 6-bit current DAC until a replica HBT at one tenth of a
stage draws 0.5 mA, and a beta-helper mirror then holds every stage at ten times that.
The code is held in flops, so the 10 MHz clock may stop once CAL_DONE is asserted,
but the logic then no longer sees BIAS_OK fall. The stage currents
are ratios of IREF, so the chip's reference sets the bias, and the search takes out
the mismatch of the bias path.

Ports
-----

The top level is the subcircuit ``tonic_dband``. The logic pins are 1.2 V CMOS on VCC.

==========  =========  ================================================================
Port        Direction  Function
==========  =========  ================================================================
rfin        input      RF input, 50 ohm, AC-coupled
rfout       output     RF output, 50 ohm, AC-coupled
vcc         supply     1.2 V collector rail, shared with the calibration logic
vdd33       supply     3.3 V analog rail of the bias DAC, mirror and level shifters
gnd         ground     common ground
iref        input      20 uA reference current, sourced into the pin
clk         input      10 MHz calibration clock
rst_n       input      reset, active low; the search starts after its release
cal_done    output     high once the search has ended and the code is held
cal_fail    output     high with cal_done when the search ended at code 0 or 63
code0 to 5  output     the DAC code found by the search, code0 the least significant bit
==========  =========  ================================================================

Operating conditions
--------------------

=================  =================  ===============================================
Condition          Value              Notes
=================  =================  ===============================================
VCC                1.2 V              1.08 to 1.32 V
VDD33              3.3 V              3.0 to 3.6 V
Temperature        27 C               -20 to 85 C
IREF               20 uA              100 Mohm of output resistance in the benches
CLK                10 MHz             1 ns edges through 50 ohm in the benches
RST_N              low at power-up    released 2.03 us after VCC starts in the benches
Source and load    50 ohm
=================  =================  ===============================================

The corners are tt (typical process, 1.2 V and 3.3 V, 27 C), slow_cold (ss MOS, HBT,
resistors and MIM caps at wcs, 1.08 V and 3.0 V, -20 C) and fast_hot (ff MOS, all
else at bcs, 1.32 V and 3.6 V, 85 C).

Results
-------

Every figure in this table comes from ``.ci/run`` on a clean clone at commit a89378c
(``make test``, which runs ``signoff run`` on the whole circuit and on both drawn
blocks), with lna_core and bias_path extracted from their layouts (capacitance only),
after calibration. The bench named in the last column made the figure:
``startup`` (power-up with cal_sar in d_cosim, then a 140 GHz tone in transient),
``sparam`` (its own calibration, then ``.sp`` and ``.noise`` with the found code),
``core`` (the drawn core with its networks at the DAC's nominal current), ``ripple``,
``loop``, ``model`` (its own calibration, the calibrated circuit's S-parameters and each
stage's large-signal law, then the Verilog-A model fitted to them and simulated; see
"Behavioural model"), ``logic`` (cal_sar's testbench and reset test in Icarus) and
``flow`` (cal_sar through the stock OpenROAD flow). Figures in bold miss their limit.

.. list-table::
   :header-rows: 1
   :widths: 30 11 11 11 11 10 8

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
     - Bench
   * - Gain at 140 GHz, typical (job_typ)
     - >= 16 dB
     - 20.09 dB
     - 
     - 
     - extracted
     - startup
   * - Gain at 140 GHz (job)
     - >= 16 dB
     - 20.09 dB
     - 16.24 dB
     - 23.34 dB
     - extracted
     - startup
   * - S21, least from 130 to 150 GHz (s21)
     - >= 16 dB
     - 18.07 dB
     - **13.61 dB, misses**
     - 22.04 dB
     - extracted
     - sparam
   * - S21 of the core with its networks (core_s21)
     - >= 16 dB
     - 18.07 dB
     - **13.61 dB, misses**
     - 22.02 dB
     - extracted
     - core
   * - Noise figure at 140 GHz (nf)
     - <= 10 dB
     - 7.88 dB
     - 8.23 dB
     - 7.71 dB
     - extracted
     - sparam
   * - S11, greatest from 130 to 150 GHz (s11)
     - <= -7 dB
     - -16.9 dB
     - -19.2 dB
     - -12.1 dB
     - extracted
     - sparam
   * - mu, least from 10 MHz to 300 GHz (stability)
     - > 1
     - 1.0516
     - 1.0472
     - 1.0567
     - extracted
     - sparam
   * - Stage current error against 5 mA (bias)
     - <= 8 %
     - 0.41 %
     - 0.07 %
     - 0.16 %
     - extracted
     - startup
   * - Stage current error, worst of 10 mismatch samples (bias_mismatch)
     - <= 8 %
     - 4.82 % (sample 9)
     - not in the row
     - 5.47 % (sample 9)
     - extracted
     - startup
   * - Calibration time from RST_N (cal_time)
     - <= 40 clocks
     - 35
     - 35
     - 35
     - extracted
     - startup
   * - Stage 1 current for 10 mV on VCC, 1 to 200 MHz (ripple_1v2)
     - <= 1 %
     - 0.102 %
     - 0.099 %
     - 0.102 %
     - extracted
     - ripple
   * - Stage 1 current for 10 mV on VDD33, 1 to 200 MHz (ripple_3v3)
     - <= 1 %
     - 0.254 %
     - 0.246 %
     - 0.243 %
     - extracted
     - ripple
   * - Total power from both rails (power)
     - <= 55 mW
     - 26.9 mW
     - 
     - 
     - extracted
     - startup
   * - Mirror loop phase margin (mirror_pm)
     - >= 45 deg
     - 87.5 deg
     - 92.6 deg
     - 78.4 deg
     - extracted
     - loop
   * - Model S21 at 140 GHz against the transistors (model_agree)
     - <= 1 dB
     - 0.031 dB
     - 0.013 dB
     - 0.016 dB
     - model and extracted
     - model
   * - Input 1 dB compression (p1db, stretch)
     - >= -22 dBm
     - -19.22 dBm
     - -17.47 dBm
     - -18.19 dBm
     - model
     - model
   * - 3 dB bandwidth about the amplifier's own peak (bw, stretch)
     - >= 25 GHz
     - 32.22 GHz (peak at 123.3 GHz)
     - 32.94 GHz (peak at 120.2 GHz)
     - 30.47 GHz (peak at 126.9 GHz)
     - model
     - model
   * - Gain ripple from 130 to 150 GHz, greatest less least S21
     - 
     - 3.86 dB
     - 4.76 dB
     - 3.14 dB
     - extracted
     - model
   * - Failures of the logic's self-checking bench (logic_bench)
     - 0
     - 0
     - 
     - 
     - RTL
     - logic
   * - Unknown outputs after reset, Icarus (logic_reset)
     - 0
     - 0
     - 
     - 
     - RTL
     - logic
   * - Routing and DRC violations of the logic (flow_drc)
     - 0
     - 0
     - 
     - 
     - layout
     - flow
   * - Worst setup slack, slow and fast, 5 % derate (slack_setup)
     - >= 0 ns
     - 78.169 ns
     - 
     - 
     - layout
     - flow
   * - Worst hold slack, slow and fast, 5 % derate (slack_hold)
     - >= 0 ns
     - 0.108 ns
     - 
     - 
     - layout
     - flow


The bandwidth and ripple rows are the exception. The model bench now takes the 3 dB
span about the greatest S21 of its whole sweep, wherever that peak lies, where it used to
take the greatest S21 inside the band, and it prints the in-band ripple beside it. Their
figures come from ``.ci/run`` on a clean clone at commit 5e3447f, whose other rows gave
the figures of this table again, and the tt figures first came from one run of the model
bench (``signoff sim signoff/tonic_dband.toml model --corner tt --out
build/runs/repairs/model_tt``). At tt the gain peaks under the band, at 22.66 dB and
123 GHz on the transistors (22.50 dB at 123.3 GHz in the model), and falls across the
band from 21.94 dB at 130 GHz to 18.08 dB at 150 GHz. The 3 dB span runs from 111.6 to
143.9 GHz in the model and from 112.2 to 143.1 GHz (30.84 GHz) on the transistors, so
it stops short of 150 GHz. Taken about the greatest S21 inside the band, as before, the
model's span read 35.89 GHz at tt in the sign-off run at commit 74d4332.

job_typ and power hold at tt alone, bias_mismatch at tt and fast_hot, and the logic and
flow rows are judged once, with the flow running its own slow and fast corners. The
source column gives the netlist. Extracted means lna_core and bias_path from their
layouts, with the lumped networks and the kit's standard cells of the logic as SPICE, RTL means cal_sar's SystemVerilog, layout means cal_sar
routed by the OpenROAD flow, and model means the Verilog-A model fitted at that corner.
The flow's DRC count is the router's and the platform's KLayout deck's, without the
deck's 15 density and coverage rules, which apply to a whole chip after fill (see the
calibration logic's own document). LVS of the routed logic is not run, because the
flow's ``make lvs`` fails as installed.

Two rows miss. S21 at slow_cold is 2.4 dB short, in the whole circuit and in the core
alone: at this current density the HBT at wcs and -20 C has too little gain at 150 GHz
for four stages with lines of Q 15, and four attempts are recorded in the design notes
("Missed limits"). Both rows carry out_of_reach in the locked limits and stand in the
pending list. Row bias_mismatch, the worst of 10 samples, is met, but the stage current
misses 8 % across mismatch: over 40 samples each stage's |mean| + 3 sigma reaches 9.74 %
at fast_hot and 8.28 % at tt (7.66 % at slow_cold), and two samples of 40 at fast_hot
miss 8 %. That miss stands in the pending list (rows stage1_mismatch to
stage4_mismatch, see "Mismatch" below).

S21 also misses at typical process at 85 C, a crossing that the locked corners leave
out. The least S21 in the band is 14.06 dB at 1.2 V and 3.3 V, 13.56 dB with both rails
low and 14.44 dB with both high, each at 150 GHz (sparam bench of
``signoff/extra/tonic_dband_extra.toml``, which ``make crossed`` runs, one run a rail
setting, both drawn blocks extracted, after calibration), while S21 at 140 GHz is 15.67
to 16.37 dB, the noise figure 9.0 dB and S11 -18 dB or better. The typical HBT at 85 C has 5.40 dB
of MAG at 150 GHz against 6.81 dB at 27 C, which leaves four stages behind lines of Q
15 the same bound as at slow_cold, so this miss is out of reach at this current density
too. Four attempts are recorded in the design notes ("Missed limits"), and the miss
stands in the pending list.

Both drawn blocks also pass their own checks in the same run: DRC with 0 errors and
LVS with a match, and the bias path's own row bias_path_cal (0.41, 0.07 and 0.16 % at
tt, slow_cold and fast_hot, lna_core as schematic). The project adds three rows of its
own, judged in the same run:

=============================================  =============  ========  =========  ========  ========
Row                                            Limit          tt        slow_cold  fast_hot  Bench
=============================================  =============  ========  =========  ========  ========
Interstage encirclements of 1, 11 planes       0              0         0          0         sparam
Comparator trip against balance                within 0.6 %   0.092 %   0.169 %    -0.051 %  trip
Stage current over ten replicas, worst         within 1 %     0.34 %    0.46 %     0.13 %    ratio
=============================================  =============  ========  =========  ========  ========

Outside the three locked corners the amplifier is stable at all eight crossed corners,
with mu at least 1.0025 and no port reflecting with gain from 10 MHz to 300 GHz. It
misses gain at three of them (slow HBTs with fast passives when hot or cold, and
slow_cold with the rails high), and noise figure with slow HBTs when hot. The slow HBTs
at 85 C miss S21 and noise figure whatever the passives and rails, at the slow process
corner itself too: there the start-up bench's gain at 140 GHz is 9.16 dB at 1.2 V and
3.3 V and 8.64 dB at 1.08 V and 3.0 V (both drawn blocks extracted, after calibration),
against S21 of 7.14 dB and noise figure of 10.45 dB with fast passives. The device's
MAG there bounds four stages behind lines of Q 15 at 10.2 dB, so the miss is listed as
out of reach. Those runs and their figures are in "Crossed corners".

Without mismatch the calibration ends in 35 clocks at code 32 to 34, with every stage
within 0.78 % of 5 mA, at typical, slow and fast process at -20 C and 85 C with VCC at
1.08 or 1.32 V and VDD33 at 3.0 or 3.6 V, at the crossed corners and at the slow
process at 85 C (mismatch bench, both drawn blocks extracted, one run each; "Crossed
corners", section "Every crossing with the drawn bias path").

Plots
-----

Every plot below is drawn by ``make datasheet`` from fresh runs of the benches with
lna_core extracted, one ``signoff sim`` run a corner and bench in its own folder
under ``build/datasheet``. They are separate runs from the sign-off run. The plots
were last drawn with the design of commit e2c88c6, before the bias path was drawn, with bias_dac, the
comparator and the level shifters as schematic and the shorter R_B, and they were not
drawn again for the bias path. That ``make datasheet`` printed the S21, S11, noise
figure and mu of the commit's own sign-off run to the digits then given, which lie
within 0.04 dB (S21, noise figure) and 0.1 dB (S11) of the table of the run at commit
95f1457, from which today's table differs by at most 0.05 dB in S21 and 0.01 dB in
noise figure. The S21,
S11, S22 and mu plots come from the sparam bench (``sparam_wide.txt`` and
``sparam_band.txt``), the noise figure from the noise bench of the configuration
outside CI, and the calibration from its caltrace bench.

S21 across the whole sweep and close to the band, with the least in the band marked:

.. image:: s21.png

Input and output match:

.. image:: s11_s22.png

The stability factor mu, whose least sits at 10 MHz at every corner, where the pad shunts
set it (the legend rounds that to 0.0 GHz), with a second dip near 50 GHz:

.. image:: mu.png

Noise figure with the source resistor at 290 K. The noise bench calibrates on its own
and sweeps ``.noise`` in 1 GHz steps, and ``make datasheet`` fails unless its 140 GHz
point agrees with the sparam bench's ``nf_140_db`` within 0.001 dB at each corner.
From 130 to 150 GHz the noise figure stays between 7.85 and 8.17 dB at tt, 8.23 and
8.45 dB at slow_cold, and 7.67 and 8.09 dB at fast_hot:

.. image:: noise_figure.png

Input compression at 140 GHz and tt, from the Verilog-A model (model bench) and from
the transistors with lna_core extracted (the compression bench of the configuration
outside CI, which drives the calibrated circuit with a stepped 140 GHz tone). The two
input 1 dB compression points agree within 0.2 dB (-19.30 dBm in the model, -19.45 dBm
on the transistors), and the transistors compress faster beyond it:

.. image:: compression.png

Calibration
-----------

After RST_N is released the logic synchronises reset and BIAS_OK over two clocks,
waits until BIAS_OK has been high for fourteen clocks, and then decides one bit every
three clocks from the MSB. It sets the trial code, gives the DAC, the mirror and the
replica two clocks to settle, and clocks the comparator in the third, keeping the bit
when VREP is above VREF (the replica draws too little). CAL_DONE is asserted 35 clocks
after the release of RST_N at every corner and crossing that was run (mismatch bench,
``build/runs/m_grid`` and ``build/runs/m_crossed``, "Crossed corners"), and the code is
then held until the next reset. BIAS_OK tells the logic that IREF flows, that the DAC
carries current with its output in regulation, and that VCC is high enough for the
level shifters to pass a code within a clock (above 0.92 V at tt, 0.97 V at slow_cold
and 0.87 V at fast_hot). The fourteen clocks cover the mirror, VB and the replica,
which settle within an LSB about 2 us after the DAC first carries current. Should
BIAS_OK fall, the search starts over from mid-scale. A search that ends at code 0 or 63
raises CAL_FAIL with CAL_DONE.

The plot shows the search at tt, from the caltrace bench, which powers up the whole
circuit with the start-up bench's rails, reset and clock (without its tone) and
writes out the nodes. Each decision is marked on VREP less VREF with its trial code
(32, 48, 40, 36, 34 and 33), and the search ends at code 33. This is the design of
commit e2c88c6, with the four-clock wait, in which CAL_DONE rose 25 clocks after RST_N;
today's design waits fourteen clocks, ends at code 32 at tt and raises CAL_DONE after
35 (power-order bench, normal order, ``build/runs/o3``). The stages settle with the base
lines' 0.7 us time constant (0.6 us in today's design). The decisions are three clocks
apart (caltrace run ``build/datasheet/caltrace_tt`` drawn by tools/datasheet.py,
lna_core extracted).

.. image:: calibration.png

Without mismatch the search ends at mid-scale at every corner (code 32 at the locked
corners, 32 to 34 at the crossings), because
process, supply and temperature cancel in the ratio of the stage current to IREF. The
DAC spans -16.1 % to +15.4 % of the stage current in steps of 0.5 %.

Power-up
~~~~~~~~

In the benches VCC and VDD33 ramp together over 1 us, IREF follows VDD33, and RST_N is
released 2.03 us after VCC starts. The other orders were run with both drawn blocks
extracted and today's design, the first three on the power-order bench, which powers
up in the case's order and then in the normal order in the same run, and the rest on
the start-up bench (see "Power-up runs" for the commands and run folders):

======================================  =============================================
Case                                    Result at tt, slow_cold and fast_hot
======================================  =============================================
VDD33 and IREF 5 us late                the search waits for BIAS_OK, and CAL_DONE
                                        rises after 77 to 80 clocks at code 32, the
                                        normal power-up's, with the stages within
                                        0.41 %
IREF alone 8 us late                    CAL_DONE after 107 to 110 clocks at code 32,
                                        the stages within 0.41 %
VCC, VDD33 and IREF ramped together     BIAS_OK waits for VCC to pass 0.87 to 0.97 V,
over 100 us, RST_N released at 2.03 us  and CAL_DONE rises after 629 to 922 clocks at
                                        code 32, the stages within 0.41 %
VCC 5 us late                           35 clocks at code 32, the stages within
                                        0.41 %
IREF missing                            BIAS_OK stays low, the search never starts
                                        and the stages carry 5.1 nA at most
RST_N low for 100 ns in the search      the search restarts and ends 63 clocks after
                                        the first release, 36 after the second, at
                                        code 32
======================================  =============================================

CAL_FAIL stayed low in every case that ran. The normal order ends at code 32 at all
three corners, 35 clocks after RST_N, with the stages within 0.41 %. With VDD33 and
IREF ramped over 1 ms at tt, on the design of commit c629fd2 with cal_sar's earlier
four-clock wait, the search started once VDD33 had reached about 2.3 V and ended at
code 33 with the stages 0.14 % off, as the normal power-up did then ("Power-up runs");
that case has not been run on today's design.

Mismatch
~~~~~~~~

The calibration takes out the mismatch of the reference HBT, the DAC and its copy
mirrors, R_C against R_REF and the comparator's offset. It cannot see a stage's own
emitter area against the replica's, and that is what is left in the stage currents.

The specification's "across mismatch" holds at three sigma, and the stage current
misses it. Over 40 samples of the mismatch bench with both drawn blocks extracted and
fixed seeds (``signoff sim signoff/extra/tonic_dband_extra.toml mismatch --corner
tt,slow_cold,fast_hot --samples 40 --out build/runs/m_mis40b``, "Mismatch runs"), each
stage's error against 5 mA has a mean within 0.34 % of zero and these |mean| + 3 sigma
(rows stage1_mismatch to stage4_mismatch, limit 8 %):

============  ==========  ==========  ==========  ==========
Corner        Stage 1     Stage 2     Stage 3     Stage 4
============  ==========  ==========  ==========  ==========
tt            7.83 %      7.87 %      **8.28 %**  **8.24 %**
slow_cold     7.12 %      7.05 %      7.66 %      7.57 %
fast_hot      **9.06 %**  **9.32 %**  **9.63 %**  **9.74 %**
============  ==========  ==========  ==========  ==========

The worst stage's error over the same samples, and over ten at the slow process at 85 C
on the earlier design (before the DAC-live and VCC detectors and the fourteen-clock
wait, ``--out build/runs/m_mis10_sh``):

============  =======  =====  =====  ============  ==============  ========
Corner        Samples  Mean   Sigma  Worst         Mean + 3 sigma  Codes
============  =======  =====  =====  ============  ==============  ========
tt            40       3.48%  1.71%  7.13% (36)    8.62%           18 to 44
slow_cold     40       3.20%  1.52%  6.66% (36)    7.76%           18 to 43
fast_hot      40       4.06%  1.98%  8.77% (36)    9.98%           15 to 46
slow_hot      10       3.35%  0.97%  4.37% (9)     6.26%           24 to 48
slow_hot_low  10       3.34%  0.87%  4.44% (6)     5.97%           24 to 48
============  =======  =====  =====  ============  ==============  ========

Two of the 40 samples at fast_hot miss 8 % (8.58 % and 8.77 %), so about one part in
twenty would miss at this spread. Row bias_mismatch takes the worst of 10 samples at tt
and fast_hot from the start-up bench and is met, but ten draws do not measure the
spread. The largest term is the replica's single Nx 1 emitter-area draw, common to all
four stages, which the calibration cannot see and the base-line drop degenerates only
weakly (design notes, "Missed limits"). The one recorded attempt that meets the spread
builds the replica from four devices, which takes it off one tenth of a stage's
current, so the miss stands in the pending list.

In these runs no sample came near either end of the code range, and none raised
CAL_FAIL.

Layout
------

lna_core (the four stages, the replica and the mirror with their MIM caps and rppd
resistors) is drawn by one Magic script from the kit's device generators and PCells.
Its bounding box is 469.7 um by 391.5 um, 183,899 um2 (signoff figure
``lna_core.area_um2`` of the sign-off run). The collector short caps shrank from 1.4
to 4.4 pF to 0.1 to 0.6 pF when the open stubs took over their short in the band. The matching lines and stubs are lumped
models outside the drawn core. The picture is drawn from the built GDS by ``make
doc/lna_core.png`` (see "Layout of lna_core").

.. image:: lna_core.png

bias_path (bias_dac, the comparator and the six level shifters) is drawn by a second
Magic script. Its bounding box is 373.4 um by 322.6 um, 120,459 um2 (signoff figure
``bias_path.area_um2``). The NMOS copy group XMN1 to XMN4 is one common-centroid
group, the DAC's bit units are spread over one array, and the comparator's pair is
interleaved, each with dummies at its ends (see "Layout of bias_path").

.. image:: bias_path.png
