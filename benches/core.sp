tonic_dband core: S-parameters of the drawn core with its five matching networks at the nominal bias

.include ../circuits/lines.sp
.include ../circuits/networks.sp
.include ../circuits/lna_core.sp

.param vdd=1.2 vdd33=3.3

Vvcc vcc 0 {vdd}
Vvdd33 vdd33 0 {vdd33}

* bias_dac at code 32: IDAC of 136 + 64 units of 2.5 uA, the cascode bias and
* the helper's bleed, and the 20 uA copy through R_REF
Idac vdd33 x 500u
Isrc vdd33 isrc 20u
Isink vb 0 20u
Icopy vref 0 20u

* the mirror's sense input joins VB, as at the level above
Xcore rfin rfout vb vb x isrc vrep vref vcc vdd33 0
+ q0 b1 bs1 c1 cs1 p1 q1 b2 bs2 c2 cs2 p2 q2 b3 bs3 c3 cs3 p3 q3 b4 bs4 c4 cs4 p4 lna_core
Xm0 q0 b1 bs1 0 match0
Xm1 c1 cs1 p1 q1 b2 bs2 0 match1
Xm2 c2 cs2 p2 q2 b3 bs3 0 match2
Xm3 c3 cs3 p3 q3 b4 bs4 0 match3
Xm4 c4 cs4 p4 0 match4

V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
op
sp lin 41 130g 150g
let s21_db = db(S_2_1)
let s21_min_db = vecmin(s21_db)
print s21_min_db

* S21 at 140 GHz (point 20) and the worst match in the band, then the sweeps that
* dband.touchstone joins into the Touchstone file, because wrs2p fails in this ngspice
let s21_140_db = s21_db[20]
let s11_max_db = vecmax(db(S_1_1))
let s22_max_db = vecmax(db(S_2_2))
print s21_140_db s11_max_db s22_max_db
wrdata core_band.txt S_1_1 S_2_1 S_1_2 S_2_2
sp dec 100 10meg 300g
wrdata core_wide.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
