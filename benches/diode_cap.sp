* Pad-size diode pair capacitance
Xdup pad vdd vss diode_pd2nw_pad
Xddn vss pad diode_pw2nd_pad
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpad pad 0 dc 0 ac 1

.control
set wr_singlescale
let cmax = 0
foreach bias 0 1.65 3.3
  alter vpad dc = $bias
  ac lin 1 1e6 1e6
  let c = abs(imag(i(vpad))) / (2 * pi * 1e6)
  echo "pad at $bias V: $&c F"
  if c > cmax
    let cmax = c
  end
  destroy all
end
let cpair_pf = cmax * 1e12
print cpair_pf
.endc
.end
