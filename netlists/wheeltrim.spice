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

* ncm diode extension
* Eight more units of cmff's MND (2 um by 2 um fingers). They sit in the top level, which is still a schematic,
* because cmff is drawn. The line's diode then has nine units like each DDA tail, so the tail currents no
* longer follow the VT of one 8 um2 device.
XMNCM ncm ncm vss vss sg13_hv_nmos w=32u l=2u ng=16

* first integrator
XG1 vdd vss inp inn n1p n1n vprog pcm cm1 nbias pbias gm_cell
XG2 vdd vss outn outp n1p n1n vprog pcm cm1 nbias pbias gm_cell
Xcmfb1 vdd vss n1p n1n vcm cm1_drive ncm cmfb_dda pw=20u pl=2u png=4 cl=80u $ 9.6 pF, lag corner near 0.5 MHz

* second integrator, damped by G4
XG3 vdd vss n1p n1n outp outn vprog pcm cm2 nbias pbias gm_cell
XG4 vdd vss outn outp outp outn vprog pcm cm2 nbias pbias gm_cell
Xcmfb2 vdd vss outp outn vcm cm2_drive ncm cmfb_dda pw=20u pl=2u png=4 cl=46.2u $ 3.2 pF

* integrating capacitors of both integrators
Xcaps n1p n1n outp outn vss int_caps

* wire loads
XWN1P n1p vss cparasitic c=50f
XWN1N n1n vss cparasitic c=50f
XWOP outp vss cparasitic c=50f
XWON outn vss cparasitic c=50f
XWVP vprog vss cparasitic c=100f
XWVCM vcm vss cparasitic c=100f
.ends wheeltrim_core

.subckt wheeltrim vdd vss inp inn outp outn vrefp vrefn vcm ibias trim0 trim1 trim2 trim3 trim4
Xcore vdd vss inp inn outp outn vrefp vrefn vcm ibias trim0 trim1 trim2 trim3 trim4
+ vprog vprog cm1 cm1 cm2 cm2 wheeltrim_core
.ends wheeltrim
