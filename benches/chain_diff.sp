tonic_dband_diff chain: four-port S-parameters of the differential chain at the nominal bias

.include ../circuits/lines.sp
.include ../circuits/networks_diff.sp
.include ../circuits/rf_chain_diff.sp

.param vdd=1.2 vdd33=3.3

* operating point options of sparam_diff's four-port decks
.options reltol=1e-4 itl1=500 rshunt=1e12

Vvcc vcc 0 {vdd}
Vvdd33 vdd33 0 {vdd33}

* bias_dac at code 32 and the 20 uA copy, as in the core bench
Idac vdd33 x 500u
Isrc vdd33 isrc 20u
Isink vb 0 20u
Icopy vref 0 20u

* the mirror's sense input joins VB, as in tonic_analog_diff
Xchain rfinp rfinn rfoutp rfoutn vb vb x isrc vrep vref vcc vdd33 0 rf_chain_diff

* ports in the order of dband.mixed.PORTS
V1 rfinp 0 dc 0 ac 0 portnum 1 z0 50
V2 rfinn 0 dc 0 ac 0 portnum 2 z0 50
V3 rfoutp 0 dc 0 ac 0 portnum 3 z0 50
V4 rfoutn 0 dc 0 ac 0 portnum 4 z0 50

.control
op

* band, then the wide sweep at 5 points a decade with 10 GHz steps from 100 to 300 GHz,
* each written in the order of dband.mixed.ORDER
sp lin 41 130g 150g
wrdata chain_band.txt S_1_1 S_2_1 S_3_1 S_4_1 S_1_2 S_2_2 S_3_2 S_4_2 S_1_3 S_2_3 S_3_3 S_4_3 S_1_4 S_2_4 S_3_4 S_4_4
sp dec 5 10meg 100g
wrdata chain_low.txt S_1_1 S_2_1 S_3_1 S_4_1 S_1_2 S_2_2 S_3_2 S_4_2 S_1_3 S_2_3 S_3_3 S_4_3 S_1_4 S_2_4 S_3_4 S_4_4
sp lin 21 100g 300g
wrdata chain_high.txt S_1_1 S_2_1 S_3_1 S_4_1 S_1_2 S_2_2 S_3_2 S_4_2 S_1_3 S_2_3 S_3_3 S_4_3 S_1_4 S_2_4 S_3_4 S_4_4
.endc

.end
