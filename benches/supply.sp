* wheeltrim power-up from zero, no signal
.include fixture.sp
Xdut vdd 0 inp inn outp outn vrefp vrefn vcm ibias trim0 trim1 trim2 trim3 trim4 wheeltrim
.param ramp=1 tramp=10u

.control
* A 10 ns step limit, as in the recovery testbench: a copy of this deck with sense sources added stopped
* at ff_cold with a timestep too small at vrefp under the 20 ns limit.
tran 20n 100u 0 10n uic
let out_cm = (v(outp)+v(outn))/2
let n1_cm = (v(xdut.xcore.n1p)+v(xdut.xcore.n1n))/2
meas tran vprog_final find v(xdut.vprog) at=100u
meas tran out_final find out_cm at=100u
meas tran n1_final find n1_cm at=100u
meas tran vcm_final find v(vcm) at=100u

* settled: Vprog within 2 mV and both common modes within 5 mV of their final values
let vprog_error = abs(v(xdut.vprog)-vprog_final)
let out_error = abs(out_cm-out_final)
let n1_error = abs(n1_cm-n1_final)
meas tran vprog_settle when vprog_error=2m cross=last
meas tran out_settle when out_error=5m cross=last
meas tran n1_settle when n1_error=5m cross=last
let slowest = vprog_settle
if out_settle > slowest
  let slowest = out_settle
end
if n1_settle > slowest
  let slowest = n1_settle
end
let startup_us = 1e6*slowest
let cm_error_out_mv = 1000*(out_final-vcm_final)
let cm_error_n1_mv = 1000*(n1_final-vcm_final)
print startup_us cm_error_out_mv cm_error_n1_mv

meas tran idd avg i(vdd) from=80u to=100u
let idd_ma = -1000*idd
print idd_ma
.endc
.end
