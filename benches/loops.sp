* wheeltrim tuning-loop regulation and return ratios of the tuning and common-mode loops at two codes, and common-mode pulse settling
.include fixture.sp

* codes 31 and 0 unless a corner sets the highest code that its parts reach
.param code_high=31 code_low=0
.csparam code_high={code_high}
.csparam code_low={code_low}

* The macro's core, with an injection pair at each of its three feedback nets. Each pair is a series voltage
* source and a shunt current source into the driver side, for Middlebrook's double injection.
Xdut vdd 0 inp inn outp outn vrefp vrefn vcm ibias trim0 trim1 trim2 trim3 trim4
+ vprog_drive vprog cm1_drive cm1 cm2_drive cm2 wheeltrim_core
Vtune vprog vprog_drive dc 0 ac 0
Itune 0 vprog_drive dc 0 ac 0
Vcm1 cm1 cm1_drive dc 0 ac 0
Icm1 0 cm1_drive dc 0 ac 0
Vcm2 cm2 cm2_drive dc 0 ac 0
Icm2 0 cm2_drive dc 0 ac 0

* common-mode current pulses, 4 uA for 1 us, into n1 at 5 us and into out at 25 us
Ipn1p 0 xdut.n1p dc 0 pulse(0 4u 5u 10n 10n 1u 1)
Ipn1n 0 xdut.n1n dc 0 pulse(0 4u 5u 10n 10n 1u 1)
Ipop 0 outp dc 0 pulse(0 4u 25u 10n 10n 1u 1)
Ipon 0 outn dc 0 pulse(0 4u 25u 10n 10n 1u 1)

.control
* return ratio T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -v(drive)/v(load) from the voltage run and
* Ti = (1 + i(V))/(-i(V)) from the current run, read at the last unity crossing

alterparam code=$&code_high
reset
echo code $&code_high

* regulation: node S against vrefn, settled
* The operating point is the state after optran's 20 us transient, and from power-up the tuning loop
* needs up to 50 us to settle at ss_hot and code 31, so S is read after a further 100 us.
tran 100n 100u
let s_error = 1000*(v(xdut.xtune.s)-v(vrefn))
meas tran tune_error_mv find s_error at=100u
meas tran vprog_v find v(vprog) at=100u

* tuning loop at Vprog
alter @vtune[acmag]=1
ac dec 50 1e3 1e9
let tv = -v(vprog_drive)/v(vprog)
alter @vtune[acmag]=0
alter @itune[acmag]=1
ac dec 50 1e3 1e9
let ti = (1+i(vtune))/(-i(vtune))
alter @itune[acmag]=0
let tr = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let tr_db = db(tr)
let tr_deg = 180/pi*ph(tr)
meas ac tune_unity when tr_db=0 cross=last
meas ac tune_unity_deg find tr_deg at=tune_unity
meas ac tune_dc_db find tr_db at=1e3
let tune_pm_deg = 180-abs(tune_unity_deg)
let tune_unity_mhz = tune_unity/1e6
print tune_pm_deg tune_unity_mhz

* first integrator's common mode
alter @vcm1[acmag]=1
ac dec 50 1e3 1e9
let tv = -v(cm1_drive)/v(cm1)
alter @vcm1[acmag]=0
alter @icm1[acmag]=1
ac dec 50 1e3 1e9
let ti = (1+i(vcm1))/(-i(vcm1))
alter @icm1[acmag]=0
let tr = (ac3.tv*ti-1)/(ac3.tv+ti+2)
let tr_db = db(tr)
let tr_deg = 180/pi*ph(tr)
meas ac cm1_unity when tr_db=0 cross=last
meas ac cm1_unity_deg find tr_deg at=cm1_unity
meas ac cm1_dc_db find tr_db at=1e3
let cmfb_pm_deg = 180-abs(cm1_unity_deg)
let cm1_unity_mhz = cm1_unity/1e6
print cmfb_pm_deg cm1_unity_mhz

* second integrator's common mode
alter @vcm2[acmag]=1
ac dec 50 1e3 1e9
let tv = -v(cm2_drive)/v(cm2)
alter @vcm2[acmag]=0
alter @icm2[acmag]=1
ac dec 50 1e3 1e9
let ti = (1+i(vcm2))/(-i(vcm2))
alter @icm2[acmag]=0
let tr = (ac5.tv*ti-1)/(ac5.tv+ti+2)
let tr_db = db(tr)
let tr_deg = 180/pi*ph(tr)
meas ac cm2_unity when tr_db=0 cross=last
meas ac cm2_unity_deg find tr_deg at=cm2_unity
meas ac cm2_dc_db find tr_db at=1e3
let cmfb_pm_deg = 180-abs(cm2_unity_deg)
let cm2_unity_mhz = cm2_unity/1e6
print cmfb_pm_deg cm2_unity_mhz

* pulse settling, to 1 mV of the value before the pulse
tran 5n 45u 0 5n
let n1_cm = (v(xdut.n1p)+v(xdut.n1n))/2
let out_cm = (v(outp)+v(outn))/2
meas tran n1_before find n1_cm at=4.9u
meas tran out_before find out_cm at=24.9u
let n1_dev = abs(n1_cm-n1_before)
let out_dev = abs(out_cm-out_before)
meas tran n1_peak max n1_dev from=5u to=20u
meas tran out_peak max out_dev from=25u to=40u
meas tran n1_back when n1_dev=1m cross=last from=5u to=24u
meas tran out_back when out_dev=1m cross=last from=25u to=44u
let cm_settle_n1_us = 1e6*(n1_back-6u)
let cm_settle_out_us = 1e6*(out_back-26u)
let cm_peak_n1_mv = 1000*n1_peak
let cm_peak_out_mv = 1000*out_peak
print cm_settle_n1_us cm_settle_out_us cm_peak_n1_mv cm_peak_out_mv

* the other end of the code range
* The plots of this second pass are ac7 to ac12.
alterparam code=$&code_low
reset
echo code $&code_low

tran 100n 100u
let s_error = 1000*(v(xdut.xtune.s)-v(vrefn))
meas tran tune_error_mv find s_error at=100u
meas tran vprog_v find v(vprog) at=100u

* tuning loop at Vprog
alter @vtune[acmag]=1
ac dec 50 1e3 1e9
let tv = -v(vprog_drive)/v(vprog)
alter @vtune[acmag]=0
alter @itune[acmag]=1
ac dec 50 1e3 1e9
let ti = (1+i(vtune))/(-i(vtune))
alter @itune[acmag]=0
let tr = (ac7.tv*ti-1)/(ac7.tv+ti+2)
let tr_db = db(tr)
let tr_deg = 180/pi*ph(tr)
meas ac tune_unity when tr_db=0 cross=last
meas ac tune_unity_deg find tr_deg at=tune_unity
meas ac tune_dc_db find tr_db at=1e3
let tune_pm_deg = 180-abs(tune_unity_deg)
let tune_unity_mhz = tune_unity/1e6
print tune_pm_deg tune_unity_mhz

* first integrator's common mode
alter @vcm1[acmag]=1
ac dec 50 1e3 1e9
let tv = -v(cm1_drive)/v(cm1)
alter @vcm1[acmag]=0
alter @icm1[acmag]=1
ac dec 50 1e3 1e9
let ti = (1+i(vcm1))/(-i(vcm1))
alter @icm1[acmag]=0
let tr = (ac9.tv*ti-1)/(ac9.tv+ti+2)
let tr_db = db(tr)
let tr_deg = 180/pi*ph(tr)
meas ac cm1_unity when tr_db=0 cross=last
meas ac cm1_unity_deg find tr_deg at=cm1_unity
meas ac cm1_dc_db find tr_db at=1e3
let cmfb_pm_deg = 180-abs(cm1_unity_deg)
let cm1_unity_mhz = cm1_unity/1e6
print cmfb_pm_deg cm1_unity_mhz

* second integrator's common mode
alter @vcm2[acmag]=1
ac dec 50 1e3 1e9
let tv = -v(cm2_drive)/v(cm2)
alter @vcm2[acmag]=0
alter @icm2[acmag]=1
ac dec 50 1e3 1e9
let ti = (1+i(vcm2))/(-i(vcm2))
alter @icm2[acmag]=0
let tr = (ac11.tv*ti-1)/(ac11.tv+ti+2)
let tr_db = db(tr)
let tr_deg = 180/pi*ph(tr)
meas ac cm2_unity when tr_db=0 cross=last
meas ac cm2_unity_deg find tr_deg at=cm2_unity
meas ac cm2_dc_db find tr_db at=1e3
let cmfb_pm_deg = 180-abs(cm2_unity_deg)
let cm2_unity_mhz = cm2_unity/1e6
print cmfb_pm_deg cm2_unity_mhz

.endc
.end
