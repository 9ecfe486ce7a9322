* IEC-like and CDM networks into a short
.include $ROOT/benches/esd_network.sp
Xiec iec 0 iec_network kv=1
Viec iec 0 0
Xcdm cdm 0 cdm_network kv=0.5
Vcdm cdm 0 0

.control
set wr_singlescale
set wr_vecnames

* Run the IEC-like network at the steps of benches/iec.sp
tran 1p 150n 0 0.5n
let vcharge = v(xiec.top)
let ishort = i(viec)
wrdata iec_short.txt vcharge ishort

* Run the CDM network at the steps of benches/cdm.sp
tran 1p 10n 0 50p
let vcharge = v(xcdm.top)
let ishort = i(vcdm)
wrdata cdm_short.txt vcharge ishort
.endc
.end
