S21 at slow_cold, attempt 3: a high-pass interstage
===================================================

What was changed
  From attempt 2's networks and split stage device, every collector stub was held to
  45 degrees or less, so that it resonates the collector's capacitance instead of
  choking it as the near quarter-wave stubs of attempts 1 and 2 do, and the three
  interstage DC blocks were held to 200 fF or less so that they take part in the match.
  The networks were refitted with those bounds (``design/rf_match.py``, the terms of
  attempt 2).

Run and figure
  sparam bench at slow_cold, schematic, after calibration: least S21 13.71 dB, 0.53 dB
  below attempt 2. In the fit model the slow_cold gain peaked at 86 GHz, far below the
  band.

Why it lost
  The short stubs' match cost more loss than the quarter-wave chokes save, and the
  high-pass sections let the device's rising gain below the band set the peak. Attempt
  2's networks were kept.

Result
  Missed by 2.29 dB.
