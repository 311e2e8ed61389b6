* wheeltrim power-up with the driver's inputs held at a rail, then released to vcm
.include fixture.sp
Xdut vdd 0 inp inn outp outn vrefp vrefn vcm ibias trim0 trim1 trim2 trim3 trim4 wheeltrim
.param ramp=1 tramp=10u hold=1 thold=40u hold_frac=0

* Recovery counts from the release at 40 us until both common modes are within 5 mV of their final values.
.control
* inputs held at 0 V
* A 10 ns step limit, because with the extracted core a 20 ns limit stopped at tt with a timestep too small at vrefp during the ramp.
tran 20n 120u 0 10n uic
let out_cm = (v(outp)+v(outn))/2
let n1_cm = (v(xdut.xcore.n1p)+v(xdut.xcore.n1n))/2
meas tran low_out_final find out_cm at=120u
meas tran low_n1_final find n1_cm at=120u
meas tran low_vcm_final find v(vcm) at=120u
meas tran low_n1_held find n1_cm at=39u
meas tran low_out_held find out_cm at=39u
let out_error = abs(out_cm-low_out_final)
let n1_error = abs(n1_cm-low_n1_final)
meas tran low_out_settle when out_error=5m cross=last
meas tran low_n1_settle when n1_error=5m cross=last
let slowest = low_out_settle
if low_n1_settle > slowest
  let slowest = low_n1_settle
end
let recovery_low_us = 1e6*(slowest-40u)
let cm_error_low_out_mv = 1000*(low_out_final-low_vcm_final)
let cm_error_low_n1_mv = 1000*(low_n1_final-low_vcm_final)
print recovery_low_us cm_error_low_out_mv cm_error_low_n1_mv

* inputs held at vdd
alterparam hold_frac=1
reset
tran 20n 120u 0 10n uic
let out_cm = (v(outp)+v(outn))/2
let n1_cm = (v(xdut.xcore.n1p)+v(xdut.xcore.n1n))/2
meas tran high_out_final find out_cm at=120u
meas tran high_n1_final find n1_cm at=120u
meas tran high_vcm_final find v(vcm) at=120u
meas tran high_n1_held find n1_cm at=39u
meas tran high_out_held find out_cm at=39u
let out_error = abs(out_cm-high_out_final)
let n1_error = abs(n1_cm-high_n1_final)
meas tran high_out_settle when out_error=5m cross=last
meas tran high_n1_settle when n1_error=5m cross=last
let slowest = high_out_settle
if high_n1_settle > slowest
  let slowest = high_n1_settle
end
let recovery_high_us = 1e6*(slowest-40u)
let cm_error_high_out_mv = 1000*(high_out_final-high_vcm_final)
let cm_error_high_n1_mv = 1000*(high_n1_final-high_vcm_final)
print recovery_high_us cm_error_high_out_mv cm_error_high_n1_mv
.endc
.end
