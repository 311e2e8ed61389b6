* wheeltrim: second-order gm-C low-pass, top level
.include tune.spice

* The three feedback nets (Vprog and the two common-mode gate lines) leave the core in two pieces,
* driver side and load side, so that a testbench can insert its injection sources. wheeltrim joins them.
.subckt wheeltrim_core vdd vss inp inn outp outn vrefp vrefn vcm ibias trim0 trim1 trim2 trim3 trim4
+ vprog_drive vprog cm1_drive cm1 cm2_drive cm2

* bias and tuning
Xbias vdd vss ibias nbias pbias bias_gen
Xtune vdd vss vrefp vrefn trim0 trim1 trim2 trim3 trim4 vcm vprog_drive vprog nbias pbias tune
Xcmff vdd vss vcm vprog pcm ncm nbias pbias cmff

* first integrator
XG1 vdd vss inp inn n1p n1n vprog pcm cm1 nbias pbias gm_cell
XG2 vdd vss outn outp n1p n1n vprog pcm cm1 nbias pbias gm_cell
Xcmfb1 vdd vss n1p n1n vcm cm1_drive ncm vlag1 cmfb_dda
* The n1 loop is positive at DC through G2 and G3, so it has the least phase to spare and takes the larger
* lag capacitor.
XCL1 vlag1 vdd cap_cmim w=80u l=80u $ 9.6 pF, lag corner near 0.5 MHz

* second integrator, damped by G4
XG3 vdd vss n1p n1n outp outn vprog pcm cm2 nbias pbias gm_cell
XG4 vdd vss outn outp outp outn vprog pcm cm2 nbias pbias gm_cell
Xcmfb2 vdd vss outp outn vcm cm2_drive ncm vlag2 cmfb_dda
XCL2 vlag2 vdd cap_cmim w=46.2u l=46.2u $ 3.2 pF

* integrating capacitors of both integrators
Xcaps n1p n1n outp outn vss int_caps

* wire loads
XWN1P n1p vss cparasitic c=50f
XWN1N n1n vss cparasitic c=50f
XWOP outp vss cparasitic c=50f
XWON outn vss cparasitic c=50f
XWVP vprog vss cparasitic c=100f
XWVCM vcm vss cparasitic c=100f
XWCM1 cm1_drive vss cparasitic c=30f
XWCM2 cm2_drive vss cparasitic c=30f
XWNB nbias vss cparasitic c=200f
XWPB pbias vss cparasitic c=200f
.ends wheeltrim_core

.subckt wheeltrim vdd vss inp inn outp outn vrefp vrefn vcm ibias trim0 trim1 trim2 trim3 trim4
Xcore vdd vss inp inn outp outn vrefp vrefn vcm ibias trim0 trim1 trim2 trim3 trim4
+ vprog vprog cm1 cm1 cm2 cm2 wheeltrim_core
.ends wheeltrim
