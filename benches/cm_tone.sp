* wheeltrim common modes during a full-scale and a +1 dB 200 kHz tone, and after a 2 Vpp overload
.include fixture.sp
Xdut vdd 0 inp inn outp outn vrefp vrefn vcm ibias trim0 trim1 trim2 trim3 trim4 wheeltrim

* The tone's common-mode error grows slowly with the code, so we run the highest code a part trims to.
* Parts with slow passives trim to 25 on the extracted core and mismatch moves a part by about one code.
* Parts of the other corners trim lower, so there the deck runs a higher Vprog than a part reaches.
.param code=26

* amp1 is the differential peak, and the gain at 200 kHz is a few hundredths of a dB under one
.param amp1=0.403 freq1=200k

* The driver's amplitude is changed at zero crossings of the tone: full scale from 0, +1 dB from 20 us,
* 2 Vpp differential from 30 us, and full scale again from the release at 40 us.
.control
let full = @vip[sin][1]
let louder = full*10^(1/20)
let overload = 0.5

stop when time=20u
stop when time=30u
stop when time=40u
tran 20n 50u 0 10n
alter @vip[sin] = [ 0 $&louder 200k 0 0 0 ]
alter @vin[sin] = [ 0 -$&louder 200k 0 0 0 ]
resume
alter @vip[sin] = [ 0 $&overload 200k 0 0 0 ]
alter @vin[sin] = [ 0 -$&overload 200k 0 0 0 ]
resume
alter @vip[sin] = [ 0 $&full 200k 0 0 0 ]
alter @vin[sin] = [ 0 -$&full 200k 0 0 0 ]
resume

let vout = v(outp)-v(outn)
let n1_dev = (v(xdut.xcore.n1p)+v(xdut.xcore.n1n))/2-v(vcm)
let out_dev = (v(outp)+v(outn))/2-v(vcm)

* A measure that fails leaves its vector at the value set before it, so every result starts at
* a marker and is printed only if the measure replaced it.
let marker = -9.87654e30

* output swing of each tone
let full_top = marker
let full_bottom = marker
let loud_top = marker
let loud_bottom = marker
meas tran full_top max vout from=5u to=20u
meas tran full_bottom min vout from=5u to=20u
meas tran loud_top max vout from=25u to=30u
meas tran loud_bottom min vout from=25u to=30u
if full_top = marker | full_bottom = marker | loud_top = marker | loud_bottom = marker
  echo cm_tone: a measure of the output swing failed
else
  let vout_full_vpp = full_top-full_bottom
  let vout_loud_vpp = loud_top-loud_bottom
  print vout_full_vpp vout_loud_vpp
end

* common modes against vcm, settled cycles of each tone
let n1_full_high = marker
let n1_full_low = marker
let out_full_high = marker
let out_full_low = marker
let n1_loud_high = marker
let n1_loud_low = marker
let out_loud_high = marker
let out_loud_low = marker
meas tran n1_full_high max n1_dev from=5u to=20u
meas tran n1_full_low min n1_dev from=5u to=20u
meas tran out_full_high max out_dev from=5u to=20u
meas tran out_full_low min out_dev from=5u to=20u
meas tran n1_loud_high max n1_dev from=25u to=30u
meas tran n1_loud_low min n1_dev from=25u to=30u
meas tran out_loud_high max out_dev from=25u to=30u
meas tran out_loud_low min out_dev from=25u to=30u
if n1_full_high = marker | n1_full_low = marker | n1_loud_high = marker | n1_loud_low = marker
  echo cm_tone: a measure of the n1 common mode during the tones failed
else
  let tone_cm_n1_mv = 1000*n1_full_high
  print tone_cm_n1_mv
  let tone_cm_n1_mv = 1000*n1_full_low
  print tone_cm_n1_mv
  let tone_cm_n1_mv = 1000*n1_loud_high
  print tone_cm_n1_mv
  let tone_cm_n1_mv = 1000*n1_loud_low
  print tone_cm_n1_mv
end
if out_full_high = marker | out_full_low = marker | out_loud_high = marker | out_loud_low = marker
  echo cm_tone: a measure of the output common mode during the tones failed
else
  let tone_cm_out_mv = 1000*out_full_high
  print tone_cm_out_mv
  let tone_cm_out_mv = 1000*out_full_low
  print tone_cm_out_mv
  let tone_cm_out_mv = 1000*out_loud_high
  print tone_cm_out_mv
  let tone_cm_out_mv = 1000*out_loud_low
  print tone_cm_out_mv
end

* largest deviation from vcm in the first cycle after the release
let n1_release_high = marker
let n1_release_low = marker
let out_release_high = marker
let out_release_low = marker
meas tran n1_release_high max n1_dev from=40u to=45u
meas tran n1_release_low min n1_dev from=40u to=45u
meas tran out_release_high max out_dev from=40u to=45u
meas tran out_release_low min out_dev from=40u to=45u
if n1_release_high = marker | n1_release_low = marker | out_release_high = marker | out_release_low = marker
  echo cm_tone: a measure of the common modes after the release failed
else
  let release_cm_n1_mv = 1000*n1_release_high
  if abs(n1_release_low) > abs(n1_release_high)
    let release_cm_n1_mv = 1000*n1_release_low
  end
  let release_cm_out_mv = 1000*out_release_high
  if abs(out_release_low) > abs(out_release_high)
    let release_cm_out_mv = 1000*out_release_low
  end
  print release_cm_n1_mv release_cm_out_mv
end

* settling after the release
* The tone after the release has the phase it had from 10 to 20 us, where the filter was settled, so
* each common mode is compared with its own value 30 us earlier on a 20 ns grid. The figure is the
* last time it was more than 5 mV from that value, 0 if never, and 10 us if still at the end.
linearize n1_dev out_dev
let step = time[1]-time[0]
let release = floor(40u/step+0.5)
let reference = floor(10u/step+0.5)
let count = floor(10u/step+0.5)
let index = vector(count)+1
let n1_gap = abs(n1_dev[release,release+count-1]-n1_dev[reference,reference+count-1])
let out_gap = abs(out_dev[release,release+count-1]-out_dev[reference,reference+count-1])
let release_settle_n1_us = 1e6*step*vecmax((n1_gap gt 0.005)*index)
let release_settle_out_us = 1e6*step*vecmax((out_gap gt 0.005)*index)
print release_settle_n1_us release_settle_out_us
.endc
.end
