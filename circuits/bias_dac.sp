* 6-bit cascoded current DAC, 20 uA reference copies and BIAS_OK
.subckt bias_dac iref idac iref_copy isrc isink bias_ok d0 d1 d2 d3 d4 d5 dn0 dn1 dn2 dn3 dn4 dn5 vdd33 vcc gnd

* nmos reference, low-voltage cascode
* IREF drops about 0.4 V across the rppd so the mains sit at VDS near 0.45 V and the
* copies comply down to about 0.65 V.
XMN1 n_ref_mid n_gate gnd gnd sg13_hv_nmos w=20u l=5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; W/L 4 at 20 uA, 100 um2 for 0.5% copy sigma
XMNC1 n_gate iref n_ref_mid gnd sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; cascode, short and wide for low VDSAT
XRN iref n_gate gnd rppd w=0.5u l=18u b=1 ; about 19 kohm, sets mains VDS

* iref_copy to R_REF
XMN2 n_copy_mid n_gate gnd gnd sg13_hv_nmos w=20u l=5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; matches XMN1, own instance
XMNC2 iref_copy iref n_copy_mid gnd sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; as XMNC1

* isink for the mirror bleed
XMN3 n_sink_mid n_gate gnd gnd sg13_hv_nmos w=20u l=5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; 1:1
XMNC3 isink iref n_sink_mid gnd sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; as XMNC1

* pmos reference current
XMN4 n_pref_mid n_gate gnd gnd sg13_hv_nmos w=20u l=5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; 1:1, cascoded so IDAC does not move with VDD33
XMNC4 p_casc iref n_pref_mid gnd sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; as XMNC1

* pmos reference, low-voltage cascode
* The wide mains and cascodes run near weak inversion. 20 uA across this rppd then
* leaves the mains about 0.19 V of VSD, 50 mV above VDSAT at fast_hot, and the DAC
* complies down to 0.32 V at fast_hot and 0.28 V at slow_cold.
XRP p_gate p_casc vdd33 rppd w=0.5u l=7u b=1 ; about 7.6 kohm
XMP1 p_ref_mid p_gate vdd33 vdd33 sg13_hv_pmos w=160u l=1u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u ; eight DAC units, 20 uA
XMPC1 p_gate p_casc p_ref_mid vdd33 sg13_hv_pmos w=480u l=0.5u ng=8 as=109.2p ad=91.2p ps=603.6u pd=483u ; eight cascode units

* isrc for the mirror cascode bias
XMP2 p_src_mid p_gate vdd33 vdd33 sg13_hv_pmos w=160u l=1u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u ; 1:1
XMPC2 isrc p_casc p_src_mid vdd33 sg13_hv_pmos w=480u l=0.5u ng=8 as=109.2p ad=91.2p ps=603.6u pd=483u ; as XMPC1

* DAC fixed part, 168 units (420 uA)
* One unit is 2.5 uA, an LSB, from a 20u/1u main and a 60u/0.5u cascode. Code 32
* adds 80 uA for the 500 uA that puts the stages
* at 5 mA, and the 64 codes span 420 to 577.5 uA, about plus or minus 16%. The fixed part
* has no switch and so has more headroom than the bits.
XMPF p_fixed_mid p_gate vdd33 vdd33 sg13_hv_pmos w=3360u l=1u ng=168 as=644.4p ad=638.4p ps=3464u pd=3424u ; unit 20u/1u, weak inversion for headroom
XMPCF idac p_casc p_fixed_mid vdd33 sg13_hv_pmos w=10080u l=0.5u ng=168 as=1933p ad=1915p ps=10260u pd=10140u ; unit 60u/0.5u, VDSAT near 0.09 V

* bit 0, 1 unit (2.5 uA)
XMPB0 p_bit0_mid p_gate vdd33 vdd33 sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; own instance, own mismatch
XMPCB0 bit0 p_casc p_bit0_mid vdd33 sg13_hv_pmos w=60u l=0.5u ng=1 as=20.4p ad=20.4p ps=120.7u pd=120.7u ; cascode
XMPS0 idac dn0 bit0 vdd33 sg13_hv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; on with dn low, 8 mV drop
XMPD0 gnd d0 bit0 vdd33 sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; dump to ground with d low

* bit 1, 2 units (5 uA)
XMPB1 p_bit1_mid p_gate vdd33 vdd33 sg13_hv_pmos w=40u l=1u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u ; own instance, own mismatch
XMPCB1 bit1 p_casc p_bit1_mid vdd33 sg13_hv_pmos w=120u l=0.5u ng=2 as=40.8p ad=22.8p ps=241.4u pd=120.8u ; cascode
XMPS1 idac dn1 bit1 vdd33 sg13_hv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; on with dn low, 8 mV drop
XMPD1 gnd d1 bit1 vdd33 sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; dump to ground with d low

* bit 2, 4 units (10 uA)
XMPB2 p_bit2_mid p_gate vdd33 vdd33 sg13_hv_pmos w=80u l=1u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u ; own instance, own mismatch
XMPCB2 bit2 p_casc p_bit2_mid vdd33 sg13_hv_pmos w=240u l=0.5u ng=4 as=63.6p ad=45.6p ps=362.1u pd=241.5u ; cascode
XMPS2 idac dn2 bit2 vdd33 sg13_hv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; on with dn low, 8 mV drop
XMPD2 gnd d2 bit2 vdd33 sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dump to ground with d low

* bit 3, 8 units (20 uA)
XMPB3 p_bit3_mid p_gate vdd33 vdd33 sg13_hv_pmos w=160u l=1u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u ; own instance, own mismatch
XMPCB3 bit3 p_casc p_bit3_mid vdd33 sg13_hv_pmos w=480u l=0.5u ng=8 as=109.2p ad=91.2p ps=603.6u pd=483u ; cascode
XMPS3 idac dn3 bit3 vdd33 sg13_hv_pmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u ; on with dn low, 8 mV drop
XMPD3 gnd d3 bit3 vdd33 sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; dump to ground with d low

* bit 4, 16 units (40 uA)
XMPB4 p_bit4_mid p_gate vdd33 vdd33 sg13_hv_pmos w=320u l=1u ng=16 as=66.8p ad=60.8p ps=366.7u pd=326.1u ; own instance, own mismatch
XMPCB4 bit4 p_casc p_bit4_mid vdd33 sg13_hv_pmos w=960u l=0.5u ng=16 as=200.4p ad=182.4p ps=1087u pd=966.1u ; cascode
XMPS4 idac dn4 bit4 vdd33 sg13_hv_pmos w=48u l=0.5u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u ; on with dn low, 8 mV drop
XMPD4 gnd d4 bit4 vdd33 sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; dump to ground with d low

* bit 5, 32 units (80 uA)
XMPB5 p_bit5_mid p_gate vdd33 vdd33 sg13_hv_pmos w=640u l=1u ng=32 as=127.6p ad=121.6p ps=692.8u pd=652.2u ; MSB, 640 um2 of gate
XMPCB5 bit5 p_casc p_bit5_mid vdd33 sg13_hv_pmos w=1920u l=0.5u ng=32 as=382.8p ad=364.8p ps=2053u pd=1932u ; cascode
XMPS5 idac dn5 bit5 vdd33 sg13_hv_pmos w=96u l=0.5u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u ; on with dn low, 8 mV drop
XMPD5 gnd d5 bit5 vdd33 sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; dump to ground with d low

* headroom comparator
* BIAS_OK needs VDD33 at least 0.37 V above the idac node itself, so the
* threshold follows the mirror wherever it sits. The limit is VDD33 less 10 uA in XRH,
* plus 0.5 uA while the headroom is short for about 20 mV of hysteresis.
* XRH follows rppd. The limit is 0.34 V at fast_hot, just above the DAC's 0.32 V
* compliance there, and 0.40 V at slow_cold.
XRH vdd33 limit gnd rppd w=0.5u l=17u b=3 ; about 36 kohm, 0.37 V at 10 uA
XMN6 limit n_gate gnd gnd sg13_hv_nmos w=10u l=5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 10 uA
XMN6H hyst_mid n_gate gnd gnd sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 0.5 uA of hysteresis
XMNH limit headroom_bad hyst_mid gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; on while the headroom is short
XMN5 tail n_gate gnd gnd sg13_hv_nmos w=10u l=5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; tail 10 uA, none without IREF
XMA sense_load idac tail gnd sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; W/L 1 keeps VGS high, and VDS with it, near VDD33
XMB sense_out limit tail gnd sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XMA, 3.5 mV sigma
XMLA sense_load sense_load vdd33 vdd33 sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; mirror load
XMLB sense_out sense_load vdd33 vdd33 sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; mirror load
XMG headroom_ok sense_out vdd33 vdd33 sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; second stage, as XMLA so it balances at 5 uA
XMN7 headroom_ok n_gate gnd gnd sg13_hv_nmos w=5u l=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 5 uA, pulls low without IREF

* IREF detect
* The copy pulls iref_low down against 70 kohm from VCC, so it reads low above about
* 10 uA of IREF (7 to 14 uA over the corners).
XRD vcc iref_low gnd rppd w=0.5u l=22.3u b=5 ; about 70 kohm
XMN8 iref_low n_gate gnd gnd sg13_hv_nmos w=20u l=5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; 1:1

* DAC live detect
* The 20 uA reference alone charges the DAC's pmos gates (about 20 pF), so after IREF
* comes up the DAC carries no current for up to 0.7 us at slow_cold, while the
* headroom sense already reads its idle output as room. One DAC unit with its cascode
* against half a unit from the nmos copies raises dac_live once a unit carries half
* its 2.5 uA, and only then does the mirror start to lift VB.
XMPL p_live_mid p_gate vdd33 vdd33 sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; one DAC unit
XMPCL dac_live p_casc p_live_mid vdd33 sg13_hv_pmos w=60u l=0.5u ng=1 as=20.4p ad=20.4p ps=120.7u pd=120.7u ; its cascode
XMN9 dac_live n_gate gnd gnd sg13_hv_nmos w=1.25u l=5u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u ; 1.25 uA, half a unit

* VCC detect
* The level shifters' hv pull-downs take their gate from VCC. Near 0.95 V at slow_cold
* they sink no more than twice the latch PMOS's current, and below it a code takes
* longer than a bit's three clocks to reach the DAC. XMVS, an hv nmos with its gate on
* VCC, must sink the 5 uA of XMPV for vcc_low to fall, which it does above 0.97 V at
* slow_cold, 0.98 V at the slow process at 85 C, 0.92 V at tt and 0.87 V at fast_hot
* (DC sweeps of the pair with an ideal 5 uA), against the 1.08 V least VCC.
XMPV vcc_low p_gate vdd33 vdd33 sg13_hv_pmos w=40u l=1u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u ; two DAC units, 5 uA
XMVS vcc_low vcc gnd gnd sg13_hv_nmos w=1u l=1.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; its length sets the threshold, 22 mV a 0.1 um

* output logic on VCC
XI1N headroom_bad headroom_ok gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter
XI1P headroom_bad headroom_ok vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; inverter, hv pmos is weak at 1.08 V
XI2N iref_low_b iref_low gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter
XI2P iref_low_b iref_low vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; inverter, hv pmos is weak at 1.08 V
XI3N iref_bad iref_low_b gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter
XI3P iref_bad iref_low_b vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; inverter, hv pmos is weak at 1.08 V
XNORNA ok headroom_bad gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nor2
XNORNB ok iref_bad gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nor2
XNORPA nor_mid headroom_bad vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; nor2, series pull-up
XNORPB ok iref_bad nor_mid vcc sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; nor2, series pull-up
XI6N dac_dead dac_live gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter
XI6P dac_dead dac_live vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; inverter, hv pmos is weak at 1.08 V
XNOR2NA live_ok dac_dead gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nor2
XNOR2NB live_ok vcc_low gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nor2
XNOR2PA nor2_mid dac_dead vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; nor2, series pull-up
XNOR2PB live_ok vcc_low nor2_mid vcc sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; nor2, series pull-up
XI4NA ok_b ok nand_mid gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; nand2, series pull-down
XI4NB nand_mid live_ok gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; nand2, series pull-down
XI4PA ok_b ok vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; nand2
XI4PB ok_b live_ok vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; nand2
XI5N bias_ok ok_b gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; inverter
XI5P bias_ok ok_b vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; inverter, hv pmos is weak at 1.08 V

* series RC on the mirror's node x
* With fast HBTs the loop crosses over near 10 MHz, past the phase that the 10 R_B
* line leaves, and that line's delay grows with the square of the R_B unit's length.
* This RC adds 16.4 pF at low frequency and lets it go near 10 MHz, which holds
* fast_cold_high and rc_slow_dev_fast_cold above 45 degrees with the 44.2k unit.
XRzero idac x_zero gnd rppd w=1u l=3.6u b=0 ; about 1 kohm, zero near 10 MHz
XCzero1 x_zero gnd cap_cmim w=74u l=74u ; 8.2 pF, one plate under 5625 um2 (MIM.g)
XCzero2 x_zero gnd cap_cmim w=74u l=74u ; 8.2 pF

.ends bias_dac
