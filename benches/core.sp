* core: shelf of the filter around the drawn core, mid code, test leg off
.include ../circuits/conveyor.sp
.include ../circuits/bias_gen.sp
.include ../circuits/tuning_dac.sp
.include ../circuits/output_mirror.sp
.include ../circuits/shelf_filter.sp
.include fixture.inc

vdd vdd 0 {vdd}
iin_src 0 iin dc 0 ac 1

* code 16 on both polarities, leg off
vhi hi 0 {vdd}
xfilt vdd 0 iin iout ibias iref hi 0 0 0 0 0 hi hi hi hi 0 hi tleg v1 v2 shelf_filter
rleg tleg 0 1g

.control
ac dec 40 100 10k
let gain = db(i(vload))
meas ac gain500_db find gain at=500
meas ac gain6k_db find gain at=6000
let shelf_db = gain500_db - gain6k_db
print shelf_db
.endc
.end
