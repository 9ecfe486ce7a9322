* Pad-size diode pair capacitance
Xdup pad vdd vss diode_pd2nw_pad
Xddn vss pad diode_pw2nd_pad
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpad pad 0 dc 0 ac 1

.control
let bias = 0
foreach name pad0 pad165 pad330
  alter vpad dc = bias
  ac lin 1 1e6 1e6
  let c = abs(imag(i(vpad))) / (2 * pi * 1e6) * 1e12
  echo "cpad_pf_$name = $&c"
  destroy all
  let bias = bias + 1.65
end
.endc
.end
