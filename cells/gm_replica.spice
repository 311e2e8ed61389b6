* gm_replica: quarter-width gm_cell with bare drains, the plant of the tuning loop

.subckt gm_replica vdd vss inp inn outp outn vprog nbias pbias

* a quarter of each gm_cell device in whole fingers, so the current densities match
XM1A da inp vss vss sg13_hv_nmos w=3.2u l=7.5u ng=2
XM1B db inn vss vss sg13_hv_nmos w=3.2u l=7.5u ng=2
XM2A outn ga da vss sg13_hv_nmos w=10u l=0.5u ng=1
XM2B outp gb db vss sg13_hv_nmos w=10u l=0.5u ng=1
XM5A ga da x vdd sg13_hv_pmos w=120u l=0.75u ng=6
XM5B gb db x vdd sg13_hv_pmos w=120u l=0.75u ng=6
XM9A ga nbias vss vss sg13_hv_nmos w=5u l=8u ng=2 $ 6.25 uA, two of the cell's fingers
XM9B gb nbias vss vss sg13_hv_nmos w=5u l=8u ng=2
XCA ga vss cap_cmim w=12.9u l=12.9u $ quarter of the cell's 1 pF
XCB gb vss cap_cmim w=12.9u l=12.9u

* follower shared by both sides
XM6 y vprog x vdd sg13_hv_pmos w=60u l=0.75u ng=3 $ quarter of the cell's M6
XM11 d6 vprog y y sg13_hv_pmos w=6u l=1u ng=1 $ quarter of the cell's drain cascode
XM10 d6 nbias vss vss sg13_hv_nmos w=2.5u l=8u ng=1 $ 3.125 uA, one finger
XM7 x d6 vss vss sg13_hv_nmos w=2u l=1u ng=1 $ quarter of the cell's shunt
XM8 x pbias vdd vdd sg13_hv_pmos w=8u l=2u ng=2 $ 19 uA, 1.22 times the follower and amplifier currents
XR6 d6 d6z vss rppd w=1u l=172.5u b=0 $ 45 kOhm, three times the cell's: see XC6
XC6 d6z vss cap_cmim w=28u l=28u $ 1.2 pF, not a quarter of the cell's 2 pF: the drawn x and y wiring
* (75 and 60 fF) does not shrink with the devices, and the quarter size peaked the follower 1.14 dB at tt
.ends gm_replica
