* cmff: common-mode feedforward, a quarter-width copy of one gm_cell side biased at vcm

.subckt cmff vdd vss vcm vprog pcm ncm nbias pbias

* quarter-width side, same current densities as gm_cell
XM1C dc vcm vss vss sg13_hv_nmos w=3.2u l=7.5u ng=2 $ two fingers of M1, draws ICM/4
XM2C pcm gc dc vss sg13_hv_nmos w=10u l=0.5u ng=1
XM5C gc dc xc vdd sg13_hv_pmos w=120u l=0.75u ng=6
XM9C gc nbias vss vss sg13_hv_nmos w=5u l=8u ng=2 $ 6.25 uA, two of the cell's fingers
XCC gc vss cap_cmim w=12.9u l=12.9u $ quarter of the cell's 1 pF

* own follower
XM6C yc vprog xc vdd sg13_hv_pmos w=60u l=0.75u ng=3 $ quarter of the cell's M6
XM11C d6c vprog yc yc sg13_hv_pmos w=6u l=1u ng=1 $ quarter of the cell's drain cascode
XM10C d6c nbias vss vss sg13_hv_nmos w=2.5u l=8u ng=1 $ 3.125 uA, one finger
XM7C xc d6c vss vss sg13_hv_nmos w=2u l=1u ng=1 $ quarter of the cell's shunt
XM8C xc pbias vdd vdd sg13_hv_pmos w=5u l=2u ng=1 $ 11.9 uA, 1.27 times M5C + M6C
XR6C d6c d6zc vss rppd w=1u l=230u b=0 $ 60 kOhm
XC6C d6zc vss cap_cmim w=18u l=18u $ quarter of the cell's 2 pF

* load diode, mirrored 1.6 times into every M3
XM3C pcm pcm vdd vdd sg13_hv_pmos w=10u l=4u ng=5

* 0.4 ICM into the DDA tail line, so that the common-mode feedback's balance point follows ICM
XM3D ncm pcm vdd vdd sg13_hv_pmos w=16u l=4u ng=8 $ a copy of M3
XMND ncm ncm vss vss sg13_hv_nmos w=36u l=2u ng=18 $ nine units like each DDA tail, so a tail carries 0.4 ICM

.ends cmff
