* supply: output current for each volt of supply ripple, mid code, mux off
.include ../circuits/shelf_filter.sp
.include ../circuits/shelf_ip.sp
.include fixture.inc

* The fixture's PTAT iref source scales with v(vdd), so iref carries 83 nA/V of the
* ripple too, and the figures are for such an iref. Held clean, it gives 1 kHz
* figures more than a tenth higher.
vdd vdd 0 {vdd} ac 1
iin_src 0 iin dc 0

* dac_code4 and rst_n sit at {vdd} on their own DC sources, so they carry no ripple
.include mid_code.inc

.control
ac dec 20 50 20k
let ripple = mag(i(vload))*1e9
meas ac supply_100_na_per_v find ripple at=100
meas ac supply_1k_na_per_v find ripple at=1000
meas ac supply_10k_na_per_v find ripple at=10000

* worst of the three
let upper = 0.5*(supply_100_na_per_v + supply_1k_na_per_v + abs(supply_100_na_per_v - supply_1k_na_per_v))
let supply_worst_na_per_v = 0.5*(upper + supply_10k_na_per_v + abs(upper - supply_10k_na_per_v))
print supply_worst_na_per_v
.endc
.end
