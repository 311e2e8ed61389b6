* two-device cell as Magic writes it, fingers apart, one finger drawn the other way round
.subckt pair vdd vss inp out
X0 out inp vss vss sg13_hv_nmos ad=0.3p pd=2u as=0.2p ps=1.5u w=1u l=2u pre_layout=0
X1 vss inp out vss sg13_hv_nmos ad=0.2p pd=1.5u as=0.3p ps=2u w=1u l=2u pre_layout=0
X2 out inp vss vss sg13_hv_nmos ad=0.3p pd=2u as=0.4p ps=3u w=1u l=2u pre_layout=0
X3 out vss vdd vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X4 vss vss vss vss sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=2u pre_layout=0
X5 out vss cap_cmim l=10u w=10u
Cw0 inp out 1e-15
Cw1 out vss 2e-15
.ends pair
