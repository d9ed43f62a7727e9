* inv, extracted by Magic
.subckt inv vdd vss a b y z
X0 y a vdd vdd sg13_lv_pmos ad=2p pd=11u as=3p ps=22u w=10u l=0.5u pre_layout=0
X1 vdd a y vdd sg13_lv_pmos ad=1p pd=6u as=4p ps=24u w=10u l=0.5u pre_layout=0
X2 y a vdd vdd sg13_lv_pmos ad=2p pd=11u as=1p ps=6u w=10u l=0.5u pre_layout=0
X3 y a vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.6q ps=3.4u w=2u l=0.13u pre_layout=0
X4 vss a y vss sg13_lv_nmos ad=0.6p pd=3.4u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X5 y a vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.26u pre_layout=0
X6 z b vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2u w=1u l=0.13u pre_layout=0 m=2
X7 vss b z vss sg13_lv_nmos ad=0.3p pd=2u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X8 vdd b vdd vdd sg13_lv_pmos ad=0.3p pd=2u as=5p ps=40u w=1u l=0.13u pre_layout=0
X9 vdd b vdd vdd sg13_lv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X10 y b cap_cmim l=2.7u w=2.7u
X11 a b vss rppd l=5u w=1u b=0
C0 y vss 1.5e-15
C1 y z 2e-16
C2 a vss 3.1e-16
C3 z vss 4e-17
Rfloat0 net_1_2 0 1e15
.ends inv
