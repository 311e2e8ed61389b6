* int_caps alone: each side's capacitance from .ac against its own units without wiring
* Each side is driven in turn with the other ports held at AC ground, so the figure is the node's whole
* capacitance, coupling to the other sides included.

Vn1p n1p 0 0 ac 0
Vn1n n1n 0 0 ac 0
Vop outp 0 0 ac 0
Von outn 0 0 ac 0
Xcaps n1p n1n outp outn 0 int_caps

* design values: two 54.05 um units on n1, two 32.45 um units on out
Vr1 r1 0 0 ac 1
XR1A r1 0 cap_cmim w=54.05u l=54.05u
XR1B r1 0 cap_cmim w=54.05u l=54.05u
Vr2 r2 0 0 ac 1
XR2A r2 0 cap_cmim w=32.45u l=32.45u
XR2B r2 0 cap_cmim w=32.45u l=32.45u

.control
foreach side vn1p vn1n
  alter $side acmag = 1
  ac lin 1 100k 100k
  alter $side acmag = 0
  let side_pf = -imag(i($side))/(2*pi*100k)*1e12
  let design_pf = -imag(i(vr1))/(2*pi*100k)*1e12
  let cap_error_pct = 100*(side_pf/design_pf - 1)
  echo "$side: $&side_pf pF against $&design_pf pF"
  print cap_error_pct
end
foreach side vop von
  alter $side acmag = 1
  ac lin 1 100k 100k
  alter $side acmag = 0
  let side_pf = -imag(i($side))/(2*pi*100k)*1e12
  let design_pf = -imag(i(vr2))/(2*pi*100k)*1e12
  let cap_error_pct = 100*(side_pf/design_pf - 1)
  echo "$side: $&side_pf pF against $&design_pf pF"
  print cap_error_pct
end
.endc
.end
