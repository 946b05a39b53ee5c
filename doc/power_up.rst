Power-up runs
=============

The calibration must end right whatever order the rails, the reference and reset come
in. ``make powerup CORNER=C`` runs the start-up bench at one corner with one condition
changed each time (``signoff sim signoff/tonic_dband.toml startup --corner C --samples 0
--at NAME=VALUE``). In the normal order VCC and VDD33 ramp together over 1 us, IREF
follows VDD33, and RST_N is released 2.03 us after VCC starts.

The runs below were made at tt, slow_cold and fast_hot on the whole circuit with lna_core
extracted, at the commit that split the stage devices and halved the DAC's LSB (before the
networks were refitted on the extracted core, which moves the gain but not the search).
CAL_DONE is counted in clocks from the first release of RST_N, so a case that delays the
search counts its wait too. cal_sar then had one settle clock a bit and took 19 clocks.
It now has two and takes 25, and these cases have not been run again since.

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
     - 54 clocks, code 32, 0.36%
     - 54 clocks, code 32, 0.11%
     - 55 clocks, code 31, 0.44%
     - low
     - the search waits for BIAS_OK and then takes its usual 19 clocks
   * - VCC 5 us late, VDD33 first (``vcc_delay=5e-6``)
     - **no result**: time step too small at 1.001 us in the replica HBT
     - 19 clocks, code 32, 0.11%
     - 19 clocks, code 32, 0.05%
     - low
     - the logic stays in reset until VCC is up
   * - IREF missing (``iref_on=0``)
     - never done, stages at 8 pA, 22 nW
     - never done, stages at 13 pA, 4 nW
     - never done, stages at 3 nA, 2.6 uW
     - low
     - BIAS_OK stays low, so the search never starts, and with no DAC current the
       stages carry nothing; the run gives signoff no figure, because its CAL_DONE
       measure finds nothing
   * - RST_N low for 100 ns in the search (``reset_again=1``)
     - 29 clocks, code 33, 0.14%
     - 29 clocks, code 32, 0.11%
     - 29 clocks, code 32, 0.05%
     - low
     - the search restarts from the top and ends 19 clocks after the second release

Each entry gives CAL_DONE, the final code and the worst stage's current error against
5 mA. The normal order at the same commit gives 19 clocks, code 32 and 0.36% at tt.

At tt with VCC late, ngspice stopped at 1.001 us, where VDD33 has finished its ramp and
VCC is still at zero: the replica's VBIC model, with self-heating and its collector at
0 V, drives the step to 1e-21 s. The same case runs through at slow_cold and fast_hot,
and ran through at tt before the core was drawn (19 clocks, code 32). We list it here as
a simulation failure and have not mended it.

VDD33 ramped over 1 ms
----------------------

``make powerup-ramp CORNER=C`` ramps VDD33 and IREF over 1 ms with the whole circuit
(``--at vdd33_ramp=1e-3 --at t_step=10n``), the clock running throughout, with the
largest time step at 10 ns.

It has no result yet. At slow_cold and fast_hot the run had not finished when signoff
stopped it, first after 60 minutes (the start-up bench's own time-out) and then after
120 minutes (the ``ramp`` bench of the configuration outside CI, with four times the
patience), both with the machine shared with other runs. A 50 us ramp at tt on the
first cut's schematic ran through in 13 minutes, with CAL_DONE 345 clocks after the
release of RST_N and the stages ending 0.53% off at code 32, which suggests well over two hours of one core
for 1 ms. The DAC alone has been ramped over 1 ms (design review, case 11).
