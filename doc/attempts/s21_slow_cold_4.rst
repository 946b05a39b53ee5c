S21 at slow_cold, attempt 4: networks refitted on the extracted core, and why the row is out of reach
=====================================================================================================

What was changed
  The core was drawn, and its extracted wiring capacitance took 2.4 to 2.7 dB off every
  corner with attempt 2's networks. The fit was given every port net's capacitance from
  the extracted netlist (``design/rf_match.py --extracted``), the layout's collector
  and base leads were narrowed, and the lines alone were refitted from attempt 2's
  values (``--extracted --target 18 17.5 22 --shape 30``), 150 evaluations on the first
  layout and then 120 to 150 at a time on each later layout, 660 in all.

Run and figure
  sparam bench at slow_cold, extracted lna_core, after calibration: least S21 13.87 dB
  at 150 GHz, with 18.22 dB at tt and 22.48 dB at fast_hot. In the fit model the first
  extracted layout had taken attempt 2 from 14.30 to 12.92 dB at slow_cold, and the
  refit with the narrow leads brought it back to 13.98 dB. The open stubs later added
  at the collector shorts, which hold mu above 1 at every crossing, took another 0.27
  dB: 13.60 dB for row s21 and 13.63 dB for row core_s21 in the sign-off run with both
  drawn blocks extracted (``.ci/run`` at commit 7494a83).

Also tried in the fit model, none taken
  Freeing the short caps, the damping RC and the DC blocks as well (13.67 against 13.55
  dB on the first layout), another 150 evaluations of the lines (14.00 against 13.99
  dB), the short caps, damping RC and input DC block free (14.02 dB, with the slow_cold
  peak moved to 79 GHz), halving the interstage DC blocks (13.99 dB) and every DC block
  turned over (0.02 dB lost). None gave more than 0.03 dB on that layout, and all but
  the longer line fit would move the core's sizes and so the layout.

Analysis
  The device bench (slow_cold, two Nx = 5 at 5 mA) gives the stage device 5.03 dB of
  maximum available gain at 150 GHz, so four stages with lossless networks would give
  20.1 dB. A conjugate match resonates each port's reactance with line inductance, and
  with lines of Q 15 that costs 10 log(1 + Q_match/15) at the port, where the match Q
  of the bare device is 1.46 at the base and 2.15 at the collector (1.54 and 2.42 with
  the 5 fF wire loads). That leaves at most 4.04 dB a stage, 16.2 dB for four, before
  the transformation to 50 ohm, the interstage transformations, the drawn wiring and
  the bias lines take their share. The fit model, asked for S21 at 150 GHz alone with
  no match or stability terms, reaches 14.69 dB from attempt 1's values. Every attempt
  sits between 13.6 and 14.9 dB for this reason.

  Other devices at the same 5 mA show what the density costs. Refitted in the fit model
  (``design/rf_match.py --device NX``, the terms of attempt 2's first step), one Nx = 8
  a stage gives 16.21 dB at slow_cold and one Nx = 6 gives 17.31 dB (20.67 and 22.00 dB
  at tt, 25.08 and 26.06 dB at fast_hot). Drawn as two halves they lose 0.15 and 0.11 dB
  of MAG a stage (device bench, slow_cold), so only Nx = 6 in halves would clear 16 dB.
  The fit model agrees with the sparam bench within 0.06 dB at slow_cold (14.30 against
  14.24 dB for attempt 2's networks). Nx is set with the bias, because the replica is one
  tenth of a stage at the same density and the calibration, the mirror and row
  bias_mismatch rest on that, so it was not changed.

Result
  Out of reach at 0.5 mA an emitter with lines of Q 15. The row could be met by a
  higher current density, which breaks the replica's ratio, by a fifth stage, by lines
  of higher Q, or by a neutralised differential stage, which the differential version
  of the amplifier takes up. Best figure 13.60 dB at slow_cold.
