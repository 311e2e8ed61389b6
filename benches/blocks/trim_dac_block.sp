* trim_dac alone: each tap of the selected pair against the tap law at codes 0, 16 and 31
.param vdd=3.3 code=0

Vdd vdd 0 {vdd}
Vrp vrefp 0 2.15
Vrn vrefn 0 1.15

* code pins, static levels as the trim register drives them
Vt0 trim0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}

Xdac vdd 0 vrefp vrefn trim0 trim1 trim2 trim3 trim4 vtp vtn vcm trim_dac

* A tap's error is given in percent of the pair's ideal difference k Vref, which is how far the same
* error in k would move the cutoff. k = 0.5 1.0215^(15.5 - code) ("Design of wheeltrim-gmc", Tuning loop).
.control
foreach code 0 16 31
  alterparam code=$code
  reset
  op
  let span = v(vrefp)-v(vrefn)
  let k = 0.5*1.0215^(15.5-$code)
  let middle = (v(vrefp)+v(vrefn))/2
  let tap_error_pct = 100*(v(vtp)-middle-k*span/2)/(k*span)
  print tap_error_pct
  let tap_error_pct = 100*(v(vtn)-middle+k*span/2)/(k*span)
  print tap_error_pct
end
.endc
.end
