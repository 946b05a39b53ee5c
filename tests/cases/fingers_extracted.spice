* three fingers of one device, one drawn with drain and source swapped, and a fourth of another length
.subckt pair a b g vdd gnd
X0 a g b gnd sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=1u pre_layout=0
Cw0 a gnd 1.5f
X1 b g a gnd sg13_hv_nmos ad=2p pd=6u as=1p ps=4u w=5u l=1u pre_layout=0
X2 a g b gnd sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=1u pre_layout=0
X3 a g b gnd sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=2u pre_layout=0
X4 a g vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=3u l=0.13u
XR1 a b gnd rppd w=1u l=9.45u
.ends pair
