* tune_amp: two-stage Miller amplifier that drives Vprog in the constant-Gm tuning loop

.subckt tune_amp vdd vss inp inn out pbias nbias

* input stage
XMT tail pbias vdd vdd sg13_hv_pmos w=1u l=8u ng=1 $ 1/16 of the pbias unit, about 0.63 uA keeps gm1 low for a small Miller cap
* Two fingers each, so that the pair sits in common centroid over two rows.
XM1 x inp tail tail sg13_hv_pmos w=4u l=8u ng=2 $ moderate inversion, gm about 3 uS, own well on the tail for headroom at 3.0 V
XM2 d inn tail tail sg13_hv_pmos w=4u l=8u ng=2 $ matches XM1
XM3 d d vss vss sg13_hv_nmos w=6u l=12u ng=1 $ long L, the mirror gds sets most of the first-stage gain
XM4 x d vss vss sg13_hv_nmos w=6u l=12u ng=1 $ matches XM3

* output stage
XM5 out x vss vss sg13_hv_nmos w=100u l=2u ng=10 $ weak inversion so gain holds with out at 0.17 V
XM6 out pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ half a pbias unit, about 4.8 uA

* compensation
* The nulling resistor is well above 1/gm5 on purpose. The left-half-plane zero it makes
* (near 0.7 MHz) cancels most of the lag of the Vprog-to-S pole at 1 to 2 MHz.
XRZ x zc vss rppd w=0.5u l=70u b=0 $ about 36 kOhm
XCC zc out cap_cmim w=65u l=65u $ 6.3 pF, bottom plate on the low-impedance output

.ends tune_amp
