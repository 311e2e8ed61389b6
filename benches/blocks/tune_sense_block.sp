* tune_sense alone: mirror ratio from 3.0 to 3.6 V, s held at vrefn and the replica's low side as a sink on ib
.param vdd=3.3 sink=9u

Vdd vdd 0 {vdd}
Vrp vrefp 0 2.15
Vs s 0 1.15
Vprog vprog 0 0.33
Isink ib 0 {sink}

* nbias as bias_gen makes it
Ibn vdd nbias 6.25u
XMN nbias nbias 0 0 sg13_hv_nmos w=5u l=8u ng=2

Xsense vdd 0 vrefp s ib vprog nbias tune_sense

.control
* The mirror's ratio is read from the step in s's current as the sink steps from 1 to 10 uA, so R's current drops out.
alter vdd dc = 3.3
dc isink 1u 10u 9u
let ratio = (i(vs)[1] - i(vs)[0])/9u
set middle = "$&ratio"
let mirror_error_pct = 100*(ratio - 1)
print mirror_error_pct
foreach supply 3.0 3.6
  alter vdd dc = $supply
  dc isink 1u 10u 9u
  let ratio = (i(vs)[1] - i(vs)[0])/9u
  let mirror_error_pct = 100*(ratio - 1)
  print mirror_error_pct
  let mirror_shift_pct = 100*(ratio/$middle - 1)
  print mirror_shift_pct
end
.endc
.end
