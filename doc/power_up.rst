Power-up runs
=============

The calibration must end right whatever order the rails, the reference and reset come
in. ``make powerup CORNER=C`` runs the start-up bench at one corner with one condition
changed each time (``signoff sim signoff/tonic_dband.toml startup --corner C --samples 0
--at NAME=VALUE``). In the normal order VCC and VDD33 ramp together over 1 us, IREF
follows VDD33, and RST_N is released 2.03 us after VCC starts.

The power-order bench (``benches/power_order.sp``, ``make powerup-order``) runs a late
or slow case and then the normal order in the same run, and prints the final code of
each and the case's stage error. Its rows in ``signoff/extra/tonic_dband_extra.toml``
hold the case within one code of the normal power-up and every stage within 8% of 5 mA:
order_code_vdd33_late and order_bias_vdd33_late (VDD33 and IREF ramped in from 5 us),
order_code_iref_late and order_bias_iref_late (IREF alone ramped in from 8 us), and
order_code_slow_ramp and order_bias_slow_ramp (VCC, VDD33 and IREF ramped together over
100 us, RST_N released at 2.03 us as in the normal order).

The runs below were made at tt, slow_cold and fast_hot on the whole circuit with both
drawn blocks extracted and today's design (the DAC-live and VCC detectors in BIAS_OK
and cal_sar's fourteen-clock wait), one run a case and corner: the power-order bench
for the first three cases (``signoff sim signoff/extra/tonic_dband_extra.toml order
--corner tt,slow_cold,fast_hot --samples 0``, run folders ``build/runs/o3`` for the
late cases and ``build/runs/r1`` and ``r2`` for the ramps, of configurations that
held the same bench and rows), and the start-up bench for the rest (``signoff sim
signoff/tonic_dband.toml startup --corner tt,slow_cold,fast_hot --samples 0 --at
NAME=VALUE --out build/powerup3/NAME``). CAL_DONE is counted in clocks from the first
release of RST_N, so a case that delays the search counts its wait too, and the late
and slow cases then miss row cal_time by design of the case.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 14 20

   * - Case (``--at``)
     - tt
     - slow_cold
     - fast_hot
     - CAL_FAIL
     - What it shows
   * - VDD33 and IREF 5 us late (``vdd33_delay=5e-6``)
     - 78 clocks, code 32, 0.41%
     - 80 clocks, code 32, 0.07%
     - 77 clocks, code 32, 0.16%
     - low
     - BIAS_OK rises once the DAC carries current, and the search then takes its
       usual 35 clocks; the normal power-up's code at every corner
   * - IREF 8 us late (``iref_delay=8e-6``)
     - 108 clocks, code 32, 0.41%
     - 110 clocks, code 32, 0.07%
     - 107 clocks, code 32, 0.16%
     - low
     - the same, 3 us later
   * - VCC, VDD33 and IREF ramped together over 100 us (``t_rail=100e-6
       vdd33_ramp=100e-6``)
     - 767 clocks, code 32, 0.41%
     - 922 clocks, code 32, 0.07%
     - 629 clocks, code 32, 0.16%
     - low
     - BIAS_OK waits for VCC to reach the VCC detector's threshold (0.92, 0.97 and
       0.87 V); the normal power-up's code at every corner
   * - VCC 5 us late, VDD33 first (``vcc_delay=5e-6``)
     - 35 clocks, code 32, 0.41%
     - 35 clocks, code 32, 0.07%
     - 35 clocks, code 32, 0.16%
     - low
     - the logic stays in reset until VCC is up
   * - IREF missing (``iref_on=0``)
     - never done, stages at 12 pA, 27 nW
     - never done, stages at 9 pA, 14 nW
     - never done, stages at 5.1 nA, 2.7 uW
     - low
     - BIAS_OK stays low, so the search never starts, and with no DAC current the
       stages carry nothing; the run gives signoff no figure, because its CAL_DONE
       measure finds nothing
   * - RST_N low for 100 ns in the search, 2.63 us after its release (``reset_again=1``)
     - 63 clocks, code 32, 0.41%
     - 63 clocks, code 32, 0.07%
     - 63 clocks, code 32, 0.16%
     - low
     - the search restarts from the top and ends 36 clocks after the second release

Each entry gives CAL_DONE, the final code and the worst stage's current error against
5 mA. The normal order gives 35 clocks and code 32 at all three corners, with 0.41%,
0.07% and 0.16% (the normal power-ups of the ramp runs, ``build/runs/r1`` and ``r2``). With
cal_sar's earlier four-clock wait it gave 25 clocks and codes 33, 32 and 32 with 0.14%,
0.11% and 0.05%, and before the DAC-live and VCC detectors the late cases ended 16 codes
high at slow_cold and the 100 us ramp at codes 48 and 63 at slow_cold and tt (design
notes, "Calibration ended 16 codes high when VDD33 and IREF came up after reset" and
"Calibration ended 16 codes high when the rails ramped together over 100 us").

An earlier set of these runs, with one settle clock a bit and before the networks were
refitted on the extracted core, gave the same codes within one and clock counts six
lower. In it the VCC-late case at tt stopped at 1.001 us, where VDD33 has finished its
ramp and VCC is still at zero: the replica's VBIC model, with self-heating and its
collector at 0 V, drove the step to 1e-21 s. With today's design the same case runs
through. We did not trace which change mended it.

VDD33 ramped over 1 ms
----------------------

``make powerup-ramp CORNER=C`` ramps VDD33 and IREF over 1 ms with the whole circuit
(``--at vdd33_ramp=1e-3``), the clock running throughout, with the
start-up bench's largest time step of 10 ns and the KLU solver.

At tt it runs through (``make powerup-ramp CORNER=tt``, design of commit c629fd2,
before the open stubs, whose lines do not reach the bias path; whole circuit with
lna_core extracted; 91 minutes of one core with the start-up bench's earlier 1 ns step
and ``--at t_step=10n``). BIAS_OK rises when VDD33 has reached about 2.3 V, some 690
us into the ramp, and the search then takes the 25 clocks of that design while VDD33 is still
rising. CAL_DONE rises 6940 clocks after the release of RST_N (695.95 us), at code 33
with CAL_FAIL low, and the stages end 0.143% off 5 mA with 20.47 dB of gain at 140 GHz
at the end of the run, the same code and figures as the normal power-up at tt. The
clock count includes the wait for BIAS_OK, so the case misses row cal_time by design
of the case, as the VDD33-late case does. This run was made with cal_sar's earlier
four-clock wait and before the DAC-live and VCC detectors, and it has not been run on
today's design.

At slow_cold and fast_hot the run had not finished in earlier tries when signoff
stopped it, first after 60 minutes (the start-up bench's own time-out) and then after
120 minutes (the ``ramp`` bench of the configuration outside CI, with four times the
patience), both with the machine shared with other runs. They have not been run again.
The DAC alone has been ramped over 1 ms (design review, case 11).
