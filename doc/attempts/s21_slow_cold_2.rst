S21 at slow_cold, attempt 2: split stage device and a refit with every core part free
=====================================================================================

What was changed
  Each stage's device was drawn as two separate npn13G2 of Nx = 5 at 0.5 mA an emitter,
  the replica's density, so that a stage follows the mean of two area draws (row
  bias_mismatch needed it). The five networks were then refitted from attempt 1's
  values with every short cap, damping RC and DC block free and with the gain-shape
  terms added (``design/rf_match.py --free-core --target 18 17.5 18`` with ``--shape``
  1, 3, 10 and 30 in turn).

Run and figure
  sparam bench at slow_cold, schematic, after calibration: least S21 14.24 dB at 150
  GHz, with 18.77 dB at tt and 23.19 dB at fast_hot. The split alone cost 0.78 dB
  (14.15 dB with attempt 1's networks, same bench), because each half carries its own
  fixed share of base-collector and substrate capacitance, and the refit gave back
  0.09 dB.

Result
  Missed by 1.76 dB.
