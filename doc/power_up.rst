Power-up runs
=============

The calibration must end right whatever order the rails, the reference and reset come
in. ``make powerup CORNER=C`` runs the start-up bench at one corner with one condition
changed each time (``signoff sim signoff/tonic_dband.toml startup --corner C --samples 0
--at NAME=VALUE``). In the normal order VCC and VDD33 ramp together over 1 us, IREF
follows VDD33, and RST_N is released 2.03 us after VCC starts.

The runs below were made at tt, slow_cold and fast_hot on the whole circuit with lna_core
extracted and today's design (three clocks a bit, the series RC on the mirror's node x
and the lines refitted for bandwidth), one run a case and corner (``signoff sim
signoff/tonic_dband.toml startup --corner C --samples 0 --at NAME=VALUE --out
build/powerup2/C.NAME``). CAL_DONE is counted in clocks from the first release of RST_N,
so a case that delays the search counts its wait too, and the VDD33 case then misses row
cal_time by design of the case.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 14 20

   * - Case (``--at``)
     - tt
     - slow_cold
     - fast_hot
     - CAL_FAIL
     - What it shows
   * - VDD33 5 us late (``vdd33_delay=5e-6``)
     - 60 clocks, code 33, 0.14%
     - 60 clocks, code 32, 0.11%
     - 61 clocks, code 31, 0.44%
     - low
     - the search waits for BIAS_OK and then takes its usual 25 clocks
   * - VCC 5 us late, VDD33 first (``vcc_delay=5e-6``)
     - 25 clocks, code 33, 0.14%
     - 25 clocks, code 32, 0.11%
     - 25 clocks, code 32, 0.05%
     - low
     - the logic stays in reset until VCC is up
   * - IREF missing (``iref_on=0``)
     - never done, stages at 9 pA, 24 nW
     - never done, stages at 15 pA, 4 nW
     - never done, stages at 0.2 nA, 2.4 uW
     - low
     - BIAS_OK stays low, so the search never starts, and with no DAC current the
       stages carry nothing; the run gives signoff no figure, because its CAL_DONE
       measure finds nothing
   * - RST_N low for 100 ns in the search (``reset_again=1``)
     - 35 clocks, code 33, 0.14%
     - 35 clocks, code 32, 0.11%
     - 35 clocks, code 32, 0.05%
     - low
     - the search restarts from the top and ends 25 clocks after the second release

Each entry gives CAL_DONE, the final code and the worst stage's current error against
5 mA. The normal order gives 25 clocks and codes 33, 32 and 32 with 0.14%, 0.11% and
0.05% (release run).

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
us into the ramp, and the search then takes its usual 25 clocks while VDD33 is still
rising. CAL_DONE rises 6940 clocks after the release of RST_N (695.95 us), at code 33
with CAL_FAIL low, and the stages end 0.143% off 5 mA with 20.47 dB of gain at 140 GHz
at the end of the run, the same code and figures as the normal power-up at tt. The
clock count includes the wait for BIAS_OK, so the case misses row cal_time by design
of the case, as the VDD33-late case does.

At slow_cold and fast_hot the run had not finished in earlier tries when signoff
stopped it, first after 60 minutes (the start-up bench's own time-out) and then after
120 minutes (the ``ramp`` bench of the configuration outside CI, with four times the
patience), both with the machine shared with other runs. They have not been run again.
The DAC alone has been ramped over 1 ms (design review, case 11).
