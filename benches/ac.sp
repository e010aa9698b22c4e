* ac: small-signal response of shelf_ip at mid code, mux off
.include ../circuits/shelf_filter.sp
.include ../circuits/shelf_ip.sp
.include fixture.inc

vdd vdd 0 {vdd}
iin_src 0 iin dc 0 ac 1

.include mid_code.inc

.control
op
let iref_na = i(viref)*1e9
print iref_na

ac dec 40 1 100k
let g = db(i(vload))
set wr_singlescale
set wr_vecnames
wrdata ac_gain.txt g
meas ac gain_dc_db find g at=1
meas ac gain100_db find g at=100
meas ac gain500_db find g at=500
meas ac gain6k_db find g at=6000
let shelf_db = gain500_db - gain6k_db
print shelf_db
let below100 = g - gain100_db + 4
meas ac f_upper_hz when below100=0 fall=1
let below500 = g - gain500_db + 1
meas ac f_lower_hz when below500=0 fall=1
.endc
.end
