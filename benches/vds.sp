* gm_cell's VDS against Vprog at codes 0, 16 and 31, for mismatch samples
.include ../netlists/tune.spice
.param vdd=3.3 vcm0=1.65 vref=1.0

Vdd vdd 0 {vdd}
Vrp vrp_src 0 {vcm0+vref/2}
Vrn vrn_src 0 {vcm0-vref/2}
Rrp vrp_src vrefp 50
Rrn vrn_src vrefn 50
Ib vdd ibias 10u
Rib vdd ibias 20meg

* code pins, 1 kOhm register outputs
Vt0 t0_src 0 0
Vt1 t1_src 0 0
Vt2 t2_src 0 0
Vt3 t3_src 0 0
Vt4 t4_src 0 0
Rt0 t0_src trim0 1k
Rt1 t1_src trim1 1k
Rt2 t2_src trim2 1k
Rt3 t3_src trim3 1k
Rt4 t4_src trim4 1k

Xbias vdd 0 ibias nbias pbias bias_gen
Xtune vdd 0 vrefp vrefn trim0 trim1 trim2 trim3 trim4 vcm vprog vprog nbias pbias tune
Xcmff vdd 0 vcm vprog pcm ncm nbias pbias cmff

* outputs held at vcm
Ehold hold 0 vcm 0 1
Vop outp hold dc 0
Von outn hold dc 0
Xcell vdd 0 hold hold outp outn vprog pcm pcm nbias pbias gm_cell

.control
let supply = @vdd[dc]

* code 0
op
let vds_error_pct = 100*(v(xcell.da)-v(vprog))/v(vprog)
print vds_error_pct
let vds_error_pct = 100*(v(xcell.db)-v(vprog))/v(vprog)
print vds_error_pct

* code 16
alter vt4 dc=$&supply
op
let vds_error_pct = 100*(v(xcell.da)-v(vprog))/v(vprog)
print vds_error_pct
let vds_error_pct = 100*(v(xcell.db)-v(vprog))/v(vprog)
print vds_error_pct

* code 31
alter vt0 dc=$&supply
alter vt1 dc=$&supply
alter vt2 dc=$&supply
alter vt3 dc=$&supply
op
let vds_error_pct = 100*(v(xcell.da)-v(vprog))/v(vprog)
print vds_error_pct
let vds_error_pct = 100*(v(xcell.db)-v(vprog))/v(vprog)
print vds_error_pct
.endc
.end
