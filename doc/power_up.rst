Power-up runs
=============

The calibration must end right whatever order the rails, the reference and reset come
in. ``make powerup`` runs the start-up bench at tt on the schematic with one condition
changed each time (``signoff sim signoff/tonic_dband.toml startup --corner tt --samples 0
--at NAME=VALUE``). In the normal order VCC and VDD33 ramp together over 1 us, IREF
follows VDD33, and RST_N is released 2.03 us after VCC starts.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 14 24

   * - Case (``--at``)
     - CAL_DONE
     - Code
     - CAL_FAIL
     - Stage error
     - What it shows
   * - normal order (none)
     - 3.85 us, 19 clocks
     - 32
     - low
     - 0.53%
     - the reference run
   * - VDD33 5 us late (``vdd33_delay=5e-6``)
     - 7.35 us, 54 clocks from reset release
     - 32
     - low
     - 0.53%
     - the search waits for BIAS_OK and then takes its usual length; the clocks
       counted from reset release include the wait
   * - VCC 5 us late, VDD33 first (``vcc_delay=5e-6``)
     - 8.85 us, 19 clocks
     - 32
     - low
     - 0.53%
     - the logic stays in reset until VCC is up
   * - IREF missing (``iref_on=0``)
     - never
     - 32 (reset)
     - low
     - stages off (1 pA), 19 nW
     - BIAS_OK stays low, so the search never starts, and with no DAC current the
       stages carry nothing. The run prints no figures to signoff, because its
       CAL_DONE measure finds nothing.
   * - RST_N low for 100 ns in the search (``reset_again=1``)
     - 4.85 us, 29 clocks from the first release
     - 32
     - low
     - 0.53%
     - the search restarts from the top and ends 19 clocks after the second release

Not run yet: the same cases at slow_cold and fast_hot, and the 1 ms VDD33 ramp with the
whole circuit (the bias_dac bench covers it with the DAC alone; see the design review,
case 11).
