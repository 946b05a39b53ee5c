Stage device
============

Each stage's device is two separately drawn npn13G2 of Nx = 5 in parallel at 5 mA in
all, which is 0.5 mA an emitter unit or 7.9 mA/um2 of drawn emitter (0.07 x 0.9 um a
unit). ``make device`` (``dband/device.py``, run folder ``build/device``) simulates
the kit's npn13G2 card alone between ideal chokes and couplers, with self-heating on,
at the stage's VCE of each corner: 0.954 V at tt, 0.81 V at slow_cold and 1.095 V at
fast_hot (VCC less the drop on R_C/10). Every figure on this page comes from that run
of the device model, with no wire loads and no bias parts.

The figures are read as follows:

- fT is 40 GHz times abs(h21) at 40 GHz, and fmax is 40 GHz times the square root of
  Mason's U there. Read at 80 GHz instead, both move by 1% at most.
- MAG is the maximum available gain at 150 GHz, or the maximum stable gain where K
  is below 1 (fast_hot up to 25.4 mA/um2). K at 150 GHz is 1.01 to 1.21 at tt and
  1.15 to 1.32 at slow_cold.
- NFmin at 140 GHz comes from ngspice's noise parameters (``sp ... 1``), which take a
  300 K source, restated against the usual 290 K.
- beta is IC over IB at DC.

Against current density
-----------------------

The tables give the two Nx 5 halves, with one Nx 10 in parentheses where it differs.
fT, beta and NFmin of the two agree within 1%. The halves lose 4 to 5 GHz of fmax,
and 0.2 to 0.6 dB of MAG below 10 mA/um2 at tt and slow_cold (0.34 and 0.20 dB at the
stage's density), because each half carries its own fixed share of base-collector
and substrate capacitance (the card scales cjcp as Nx to the power 0.8).

tt (27 C, VCE 0.954 V):

======  =====  ====  ======  =========  ==============  ================
mA/um2  IC mA  beta  fT GHz  fmax GHz   MAG 150 GHz dB  NFmin 140 GHz dB
======  =====  ====  ======  =========  ==============  ================
1.6     1      799   100     219 (223)  1.93 (2.28)     3.17
3.2     2      787   158     281 (286)  4.53 (5.08)     3.10
4.8     3      766   197     318 (322)  5.75 (6.33)     3.11
6.3     4      743   225     343 (347)  6.40 (6.83)     3.17
7.9     5      720   247     361 (365)  6.80 (7.14)     3.23
9.5     6      698   263     375 (379)  7.09 (7.36)     3.31
12.7    8      654   288     396 (399)  7.47 (7.68)     3.46
15.9    10     614   305     410 (413)  7.73 (7.89)     3.61
20.6    13     560   323     423 (426)  7.97 (8.10)     3.82
25.4    16     512   334     432 (434)  8.11 (8.22)     4.03
31.8    20     458   343     437 (439)  8.20 (8.28)     4.29
39.7    25     401   347     438 (439)  8.16 (8.22)     4.63
46.0    29     363   346     433 (433)  8.03 (8.07)     4.92
======  =====  ====  ======  =========  ==============  ================

slow_cold (-20 C, VCE 0.81 V):

======  =====  ====  ======  =========  ==============  ================
mA/um2  IC mA  beta  fT GHz  fmax GHz   MAG 150 GHz dB  NFmin 140 GHz dB
======  =====  ====  ======  =========  ==============  ================
1.6     1      677   100     197 (201)  0.92 (1.21)     3.54
3.2     2      670   155     250 (255)  2.95 (3.21)     3.47
4.8     3      654   190     281 (285)  3.98 (4.22)     3.51
6.3     4      636   215     301 (305)  4.60 (4.82)     3.58
7.9     5      618   234     315 (320)  5.03 (5.23)     3.66
9.5     6      599   248     326 (330)  5.34 (5.53)     3.75
12.7    8      563   268     341 (346)  5.76 (5.94)     3.93
15.9    10     529   282     351 (355)  6.04 (6.21)     4.10
20.6    13     483   295     360 (364)  6.30 (6.45)     4.35
25.4    16     443   303     365 (369)  6.45 (6.59)     4.58
31.8    20     396   308     366 (370)  6.51 (6.63)     4.88
39.7    25     348   308     361 (363)  6.39 (6.49)     5.25
46.0    29     315   303     351 (353)  6.16 (6.24)     5.57
======  =====  ====  ======  =========  ==============  ================

fast_hot (85 C, VCE 1.095 V):

======  =====  ====  ======  =========  ==============  ================
mA/um2  IC mA  beta  fT GHz  fmax GHz   MAG 150 GHz dB  NFmin 140 GHz dB
======  =====  ====  ======  =========  ==============  ================
1.6     1      1070  99      246 (250)  3.54 (3.54)     2.76
3.2     2      1041  160     319 (323)  5.63 (5.62)     2.70
4.8     3      1007  203     363 (367)  6.87 (6.86)     2.70
6.3     4      973   234     393 (397)  7.71 (7.70)     2.74
7.9     5      940   259     416 (419)  8.33 (8.32)     2.79
9.5     6      908   278     434 (436)  8.82 (8.81)     2.85
12.7    8      849   307     460 (462)  9.53 (9.52)     2.98
15.9    10     795   328     478 (479)  10.04 (10.02)   3.11
20.6    13     723   350     496 (497)  10.59 (10.57)   3.29
25.4    16     661   365     509 (509)  10.98 (10.96)   3.46
31.8    20     590   377     518 (518)  10.37 (10.42)   3.69
39.7    25     517   384     523 (521)  10.10 (10.10)   3.99
46.0    29     468   385     521 (519)  9.90 (9.88)     4.24
======  =====  ====  ======  =========  ==============  ================

The stage runs at 7.9 mA/um2, about a fifth of the density of peak fT. At slow_cold,
twice that density gives 1.0 dB more MAG a stage and the peak 1.5 dB more, while
NFmin rises by 0.4 and 1.2 dB.

Against the process specification
---------------------------------

The SG13G2 process specification (section 3.1) gives fT 350 GHz and fmax 450 GHz as
targets, 300 and 400 GHz as minimum, for four emitters at VCE 1.2 V. The same run
holds one Nx 4 at VCE 1.2 V and tt:

======  =====  ======  ========
mA/um2  IC mA  fT GHz  fmax GHz
======  =====  ======  ========
1.6     0.4    100     224
3.2     0.8    159     288
4.8     1.2    198     326
6.3     1.6    227     351
7.9     2.0    248     370
9.5     2.4    265     385
12.7    3.2    290     406
15.9    4.0    308     421
20.6    5.2    326     436
25.4    6.4    338     446
31.8    8.0    348     453
39.7    10.0   353     456
46.0    11.6   353     455
======  =====  ======  ========

The model's peaks, fT 353 GHz and fmax 456 GHz at 39.7 mA/um2, are within 1% and
1.3% of the targets, so the card and the bench agree with the process specification.
At the stage's VCE of 0.954 V the peaks of the Nx 10 and the two halves are lower
(fT 347 GHz, fmax 439 and 438 GHz), and at slow_cold they fall to 308 GHz and 370 and
366 GHz.

At 5 mA
-------

The same run gives each candidate at 5 mA. Nx 8 and Nx 6 carry it at 9.9 and 13.2
mA/um2, and "2 x Nx 4" and "2 x Nx 3" are their split forms. The last two columns
take off the MAG the loss of resonating the device's own reactance at both ports with
inductors of Q 15, 10 log(1 + Q/15) at each port, where Q is that of the simultaneous
conjugate match. No network whose inductance comes from lines of Q 15 does better,
because the transformation to 50 ohm and between stages costs more on top.

slow_cold, 150 GHz:

=========  ====  ========  ======  =============  ================
Device     K     MAG (dB)  Q base  Q collector    Resonated, four
                                                  stages (dB)
=========  ====  ========  ======  =============  ================
Nx 10      1.15  5.23      1.55    2.26           16.78
2 x Nx 5   1.18  5.03      1.46    2.15           16.17
Nx 8       1.17  5.51      1.48    2.14           18.10
2 x Nx 4   1.19  5.36      1.42    2.07           17.64
Nx 6       1.19  5.85      1.42    2.03           19.63
2 x Nx 3   1.20  5.74      1.39    2.00           19.27
=========  ====  ========  ======  =============  ================

At tt the MAG at 150 GHz is 7.14, 6.80, 7.29, 7.10, 7.55 and 7.45 dB in the same
order, and at fast_hot, where K is below 1 for all six, the stable gain is 8.32,
8.33, 8.91, 8.93, 9.62 and 9.64 dB.

For the stage as drawn (two Nx 5) the bound for four stages at slow_cold is 16.2 dB
before any transformation, wire load or bias line, and the fitted networks reach
14.24 dB (sparam bench, slow_cold, schematic). The S21 row at slow_cold cannot be met
at this current density with lines of Q 15, whatever the networks do. The design
notes ("Missed limits") give the S21 that Nx 8 and Nx 6 would reach.

At the crossed corners
----------------------

The crossed corners with slow HBTs, and typical process at 85 C ("Crossed corners"),
hold the stage at other VCEs. Each is read from an operating point of the deck of one
sparam run after calibration, with lna_core extracted (collectors c1 to c4, ``--out
build/runs/xg_CORNER`` and ``build/runs/th_CORNER``). ``python3 -m dband.device --run
build/device --crossed`` runs the two Nx 5 halves at 5 mA there, and leaves the locked
corners' run above as it is:

=====================  =====  ======  ========  ============  =============  ====  ======  =========
Corner                 VCE V  fT GHz  fmax GHz  MAG 150 GHz   NFmin 140 GHz  K     Q base  Q coll.
                                                (dB)          (dB)
=====================  =====  ======  ========  ============  =============  ====  ======  =========
slow_cold_high         1.052  237     325       5.31          3.67           1.16  1.57    2.32
rc_fast_dev_slow_cold  0.978  236     323       5.23          3.66           1.16  1.54    2.27
rc_fast_dev_slow_hot   0.975  186     261       3.29          4.07           1.37  1.00    1.71
typ_hot                0.953  217     322       5.40          3.44           1.13  1.83    2.80
typ_hot_low            0.832  215     315       5.20          3.44           1.14  1.73    2.64
typ_hot_high           1.073  218     327       5.55          3.43           1.11  1.92    2.95
=====================  =====  ======  ========  ============  =============  ====  ======  =========

K is read at 150 GHz, and the Q columns are those of the simultaneous conjugate
match there. Resonating both ports with Q 15 leaves 4.25, 4.20 and 2.54 dB a stage,
so four stages give at most 17.00, 16.78 and 10.17 dB at 150 GHz, against 16.17 dB
at slow_cold. Read at 140 GHz from the same run's S-parameters, MAG is 6.15, 6.06
and 3.95 dB. At typical process at 85 C the same bound is 4.15, 4.02 and 4.25 dB a
stage, 16.61, 16.09 and 17.00 dB for four on nominal, low and high rails (``--run
build/runs/device_crossed``), against 19.08 dB for the typical device at 27 C.

For the device alone the two cold corners differ from slow_cold only in VCE (1.052
and 0.978 V against 0.81 V), which gives 0.2 to 0.3 dB more MAG a stage. With the
wcs card at 85 C the device has 186 GHz of fT and 261 GHz of fmax, against 234 and
315 GHz at slow_cold, and 1.7 dB less MAG a stage.
