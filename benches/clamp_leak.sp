* Pad-size clamp off-state drain current
Xclamp d 0 0 0 clamp_nfet_pad
Vd d 0 {vdd}

.control
option abstol = 1e-16
option gmin = 1e-15
op
let first = abs(i(vd))
option gmin = 1e-17
op
let second = abs(i(vd))
let ioff_na = second * 1e9
let gmin_shift_pa = abs(op1.first - second) * 1e12
print ioff_na
print gmin_shift_pa
.endc
.end
