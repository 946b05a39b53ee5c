S21 at slow_cold, attempt 1: networks and damping fitted together
=================================================================

Row s21 asks for at least 16 dB of S21 from 130 to 150 GHz at every corner, and the
core bench's row core_s21 holds the drawn core with its networks to the same figure.
Both miss at slow_cold only (HBTs at wcs, -20 C, VCC 1.08 V), where the least S21
falls at 150 GHz.

What was changed
  The first cut, with each stage one npn13G2 of Nx = 10 at 5 mA. The five matching
  networks and the damping parts of every bias line (the stub shorts and their series
  RC) were fitted together at tt, slow_cold and fast_hot by ``design/rf_match.py``,
  with mu and the interstage test in the fit's loop.

Run and figure
  sparam bench at slow_cold, schematic, after calibration: least S21 14.93 dB at 150
  GHz, with 19.26 dB at tt and 23.04 dB at fast_hot.

What else was tried in the fit model
  Relaxing the stability margin, or allowing 20 ohm lines, gained 0.02 dB. The same
  networks with lossless lines would give 19.9 dB, so the lines' loss, not the fit,
  holds the figure down.

Result
  Missed by 1.07 dB.
