Calibration logic
=================

cal_sar (``rtl/cal_sar.sv``) sets the bias DAC's code once after reset. It runs a
successive-approximation search against the comparator that weighs the replica's
collector drop against the reference drop, and then holds the code. It is clocked at
10 MHz from the bench and built for ngspice's d_cosim with Verilator (``make cosim``).

Sequence
--------

RST_N is asserted asynchronously and released through a two-flop synchroniser, and
BIAS_OK passes through its own two flops. Once BIAS_OK has been seen high for
fourteen clocks the search starts from mid-scale (code 32). BIAS_OK rises once the DAC
carries current and VCC is high enough for the level shifters, and the mirror, VB and
the replica then take about 2 us to settle within an LSB at slow_cold, so the first
trial comes 1.9 us after BIAS_OK rises. Each bit takes three clocks, MSB
first: two in which the DAC, the mirror and the replica settle on the trial code, and
one with CMP_CLK high, at whose end the comparator's held decision is sampled. The bit
is kept when cmp is high, which means that the replica still draws less than the
threshold.
After bit 0 the code is held with CAL_DONE high and CMP_CLK stays low. CAL_FAIL rises
with CAL_DONE when the search ends at code 0 or 63, which the DAC can't correct.

Whenever BIAS_OK falls, the search drops back to code 32 with CAL_DONE and CAL_FAIL
low, and starts over, fourteen-clock wait included, once BIAS_OK has been high again.
Reset does the same at once.

For example, with the threshold between codes 45 and 46 the trials are 32 (kept),
48 (dropped), 40 (kept), 44 (kept), 46 (dropped) and 45 (kept), and the search ends at
45. From the release of RST_N with BIAS_OK already high, CAL_DONE rises on the 35th
clock: two for the synchroniser, fifteen for the wait and eighteen for the six bits.
The specification allows 40.

Each bit first had a single settle clock, 19 clocks in all. The series RC on the
mirror's node x lowers the loop's crossover at tt, and with one settle clock VB had
not settled far enough there, so the search ended a code low. With two it ends on
code 33 again (design notes, "Mirror loop at rc_slow_dev_fast_cold").

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 10 MHz clock
   * - rst_n
     - in
     - reset, active low, asserted asynchronously and released on the clock
   * - bias_ok
     - in
     - bias_dac has IREF flowing and its output in regulation
   * - cmp
     - in
     - comparator decision, held by its SR latch; high keeps the trial bit
   * - code[5:0]
     - out
     - DAC code, 32 in reset and during the search's wait
   * - cal_done
     - out
     - the search has ended and the code is held
   * - cal_fail
     - out
     - the search ended at code 0 or 63; only high with cal_done
   * - cmp_clk
     - out
     - comparator clock, one clock high for each bit, low once done

Testbench
---------

``rtl/tb/cal_sar_tb.sv`` runs cal_sar in Icarus around a behavioural model of its loop
(``rtl/tb/replica_loop.sv``). The model's DAC gives the replica 500 uA at code 32 and
2.5 uA a code, with fixed bit-weight errors of up to 0.2 LSB that keep it monotonic. The replica's collector drop across 500 ohm is compared with a threshold
half an LSB above mid-scale. The code reaches the replica 150 ns after it changes,
more than one clock, so a search with one settle clock a bit fails the bench. The
comparator decides 15 ns after CMP_CLK rises and holds until the next rise. Its
output is unknown until the first decision. The comparator's offset places the
threshold, so the code at which the search should end is a parameter of each case.

The ideal result is worked out by trying every code on the model and taking the highest
one that the comparator keeps, or 0, which uses nothing of the RTL's bit order. Every
case checks the final code against it, CAL_FAIL against the two end codes, six
comparator clocks a search, and the calibration time. Between clock edges the bench
also checks that no output is unknown, that CAL_FAIL is never high without CAL_DONE,
that CMP_CLK is low while CAL_DONE is high, and that the comparator is never clocked
within 150 ns of a code change.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Case
     - What is checked
   * - Every target from 0 to 63, and -3 and 66 beyond the DAC's range
     - final code equal to the ideal search, CAL_FAIL exactly at codes 0 and 63,
       CAL_DONE within 40 clocks of reset release, then 20 clocks of held code with
       cmp driven at random
   * - BIAS_OK falls after 1, 3, 5 and 6 trials, and after CAL_DONE, with the target
       moved while it is low
     - back to code 32 with CAL_DONE, CAL_FAIL and CMP_CLK low within 3 clocks; no
       comparator clock while low, nor for BIAS_OK pulses of 1, 2, 3 and 13 clocks;
       the first trial at least fourteen clocks after BIAS_OK rises; the new target's
       code
   * - RST_N asserted after 2, 4 and 5 trials and after CAL_DONE, at 0, 30, 50 and
       77 ns after the rising edge in that order
     - the reset state at once, then the new target's code within 40 clocks
   * - Long hold
     - code 45, CAL_DONE and CAL_FAIL unchanged and no comparator clock over 1000
       clocks with cmp driven at random

The bench prints one FAIL line for each failed check, then ``cal_clocks`` (the longest
calibration time seen), ``searches`` and ``failures``, and last ``cal_sar_tb: end``. A
log without that line counts as a failed run.

Reset test
----------

``rtl/tb/cal_sar_reset_tb.sv`` runs three copies of cal_sar side by side, whose BIAS_OK
and cmp sit at X, 0 and 1 while reset is asserted. RST_N is first asserted at power-up
with the clock unknown and then stopped low, and later from mid-search, from the last
bit's comparison and from CAL_DONE, each at 0, 1, 50 and 73 ns after a rising edge,
and once with the clock stopped high. Each output bit of each copy is sampled 1 ns
after the assertion, after every clock edge while reset is held for three clocks, and
for the two clocks after its release in which the synchroniser still holds the search.
``reset_unknown_outputs`` counts the output bits found at X or Z.

Results
-------

From ``signoff sim signoff/tonic_dband.toml logic --out build/runs/logic1`` (what
``make logic`` runs, Icarus 13.0, RTL simulation), with three clocks a bit and the
fourteen-clock wait:

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Result
     - Row
   * - failures
     - 0 in 76 searches
     - logic_bench, at most 0
   * - cal_clocks, longest calibration time
     - 35 clocks
     - checked in the bench against 40
   * - reset_unknown_outputs
     - 0 in 158 samples
     - logic_reset, at most 0

Both testbenches also pass Verilator's ``--lint-only``, which the bench runs first.

Place and route
---------------

``flow/cal_sar/run.sh RUN_FOLDER`` runs cal_sar through the stock OpenROAD flow
(``$FLOW_HOME``, platform ihp-sg13g2, sg13g2_stdcell) with ``WORK_HOME`` set to the run
folder, then the flow's ``make drc``, then ``flow/cal_sar/timing.tcl`` in OpenROAD
once for each corner. The flow bench (``make flow``) calls it in its own run folder and
reads the reports.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Setting
     - Value
   * - Clock
     - 100 ns, 0.25 ns uncertainty, propagated after the tree
   * - Ports
     - inputs 20 ns after the clock, driven by sg13g2_buf_1; outputs due 20 ns
       before the next edge into 10 fF
   * - Derate
     - ``set_timing_derate -early 0.95`` and ``-late 1.05``, in the SDC and again in
       the timing script
   * - Corners
     - ``CORNERS = slow fast``, with the kit's sg13g2_stdcell_slow_1p08V_125C and
       sg13g2_stdcell_fast_1p32V_m40C Liberty
   * - Hold repair
     - ``HOLD_SLACK_MARGIN = 0.1``
   * - Floorplan
     - ``CORE_UTILIZATION = 30``, ``PLACE_DENSITY = 0.6``
   * - Clock tree
     - ``CTS_CLUSTER_SIZE = 8`` and ``CTS_BUF_DISTANCE = 100``, because Liberty's
       fanout limit of 8 binds the tree too
   * - Routing
     - tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, layer adjustment
       0.3, because the platform's tracks miss the cells' grid
   * - Fill
     - sg13g2_fill_1 and sg13g2_fill_2 only, no decap cells
   * - Threads
     - 2

Timing is read with one corner's Liberty loaded at a time, from 6_final.odb with the
flow's own extracted parasitics (6_final.spef, the platform's single RC corner).
``drc_violations`` adds the violations left by the detailed router (5_route_drc.rpt,
held against the router's own count), the nets that fail the antenna check after
routing, and the markers of the platform's KLayout deck (sg13g2_minimal, run by ``make
drc`` on 6_final.gds) outside its density rules. The deck's density and coverage rules
hold for a whole chip after its fill: the 122 um die of cal_sar has no Activ or
GatPoly fill, and the stock flow places none, so each density rule marks the block
once. These markers are printed apart as ``klayout_density_markers`` and are left out
of the count.

From ``signoff sim signoff/tonic_dband.toml flow --out build/runs/flow1`` (what ``make
flow`` runs, routed and extracted, with three clocks a bit and the fourteen-clock
wait):

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - slow
     - fast
     - Worst
   * - Setup slack
     - 78.169 ns
     - 79.088 ns
     - 78.169 ns
   * - Hold slack
     - 0.606 ns
     - 0.108 ns
     - 0.108 ns
   * - Router violations
     -
     -
     - 0
   * - Antenna violations
     -
     -
     - 0
   * - KLayout markers outside the density rules
     -
     -
     - 0
   * - KLayout density markers (not counted)
     -
     -
     - 15
   * - Cells, filler left out
     -
     -
     - 228
   * - Cell area
     -
     -
     - 3426 um2

Synthesis gives 153 cells (25 flip-flops) and 2415 um2. The flow adds buffers on every
port, a clock tree of 5 buffers, and 52 hold buffers after the tree. The die is 124.72
um square, most of it the power ring's margin. The worst hold path is bias_sync[0] to
bias_sync[1] at the fast corner, where the 0.25 ns uncertainty also counts.

LVS is not run. As installed, the flow's ``make lvs`` does no comparison: the
platform's configuration leaves ``KLAYOUT_LVS_FILE`` unset, so it writes "LVS not
supported on this platform" into 6_lvs.lvsdb, and the ``.lylvs`` file that its
commented line names does not exist.

Planted fault
-------------

``tests/faults/cal_fail_trial_code.patch`` decides CAL_FAIL from ``code``, which still
holds the last trial code with bit 0 set, instead of ``code_kept``, the result loaded
on the same edge. The logic bench finds three failures (targets -3 and 0 end at code 0
with CAL_FAIL low, target 62 raises it), so row logic_bench catches it. The faults
check (``signoff run signoff/tonic_dband.toml --only faults -j 2 --out build/faults``)
reported it caught by spec:logic_bench with 3 failures against at most 0, with two
clocks a bit. With three, the patch applied to a copy of the project gives the same 3
failures in ``signoff sim signoff/tonic_dband.toml logic``.
