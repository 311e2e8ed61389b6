* gm_cell: pseudo-differential triode transconductor with FVF-regulated cascodes
* outp is the drain on the inn side, so the current into outp rises with v(inp) - v(inn).

.subckt gm_cell vdd vss inp inn outp outn vprog pcm vcmfb nbias pbias

* input devices in triode
* W/L = 1.7 gives 80 uS at vprog = 0.33 V and VGS = 1.65 V (tt, 27 C). 96 um2 each keeps their
* flicker noise under a tenth of the output noise, and the long L keeps velocity saturation out of the linearity.
XM1A da inp vss vss sg13_hv_nmos w=12.8u l=7.5u ng=8
XM1B db inn vss vss sg13_hv_nmos w=12.8u l=7.5u ng=8

* cascodes
* wide, so that VGS2 stays well below M5's body-lifted threshold at ss_hot and the highest trimmed code
XM2A outn ga da vss sg13_hv_nmos w=40u l=0.5u ng=4
XM2B outp gb db vss sg13_hv_nmos w=40u l=0.5u ng=4

* regulated-cascode amplifiers
* Wells at vdd, because the body effect lifts |VTP5| above VGS2 and keeps M5 saturated.
* 360 um2 each for matching against M6. L = 0.75 um keeps DIBL from moving M1's VDS between corners, and
* W/L = 640 keeps gm5 above twice gds1 at ff_cold and the lowest trimmed code.
XM5A ga da x vdd sg13_hv_pmos w=480u l=0.75u ng=24
XM5B gb db x vdd sg13_hv_pmos w=480u l=0.75u ng=24
XM9A ga nbias vss vss sg13_hv_nmos w=20u l=8u ng=8 $ 25 uA in 2.5 um by 8 um fingers, so the replica and cmff take exact quarters, 160 um2 for matching
XM9B gb nbias vss vss sg13_hv_nmos w=20u l=8u ng=8
XCA ga vss cap_cmim w=25.8u l=25.8u $ 1 pF, crossover below the drain pole at ss_hot and the highest trimmed code
XCB gb vss cap_cmim w=25.8u l=25.8u

* flipped voltage follower, x = vprog + VSG6
* The shunt M7 sinks the excess of the fixed source straight from x. Folding it through a PMOS mirror would make the loop positive.
XM6 y vprog x vdd sg13_hv_pmos w=240u l=0.75u ng=12 $ half of M5 at half its current, same 20 um fingers
* M6's drain sits at Vprog + VSG11, near M5's at Vprog + VGS2, so DIBL and channel-length modulation move
* VSG6 as they move VSG5. With M6 straight into d6, its VSD ran 0.3 to 0.6 V above M5's and M1's drain sat
* 0.5 % below Vprog at every code. Own well, because with the body at vdd VSG11 would leave M6 no headroom.
XM11 d6 vprog y y sg13_hv_pmos w=24u l=1u ng=4 $ VSG 0.79 V at 12.5 uA, between VGS2 at the lowest and highest codes
XM10 d6 nbias vss vss sg13_hv_nmos w=10u l=8u ng=4 $ 12.5 uA, same fingers
XM7 x d6 vss vss sg13_hv_nmos w=8u l=1u ng=1 $ sinks the 7.5 uA excess
XM8 x pbias vdd vdd sg13_hv_pmos w=28u l=2u ng=7 $ 66.5 uA from 9.5 uA fingers, 1.10 times M5A + M5B + M6 at ss_hot, and lifts x at power-up
XR6 d6 d6z vss rppd w=1u l=57.42u b=0 $ 15 kOhm zero against the pole at x
XC6 d6z vss cap_cmim w=36u l=36u $ 2 pF dominant pole at d6

* loads
XM3A outn pcm vdd vdd sg13_hv_pmos w=16u l=4u ng=8 $ 0.4 ICM from cmff, 1.6 times its diode, 64 um2 for low flicker noise
XM3B outp pcm vdd vdd sg13_hv_pmos w=16u l=4u ng=8
XM4A outn vcmfb vdd vdd sg13_hv_pmos w=12.6u l=2.8u ng=9 $ 0.6 ICM at mid-range of the feedback, area limited by the DDA's output pole
XM4B outp vcmfb vdd vdd sg13_hv_pmos w=12.6u l=2.8u ng=9

.ends gm_cell
