* muxoff: shelf_ip with the mux off beside the same filter with no mux, decoder or pad
.include ../circuits/shelf_filter.sp
.include ../circuits/shelf_ip.sp
.include fixture.inc

vdd vdd 0 {vdd}
iin_src 0 iin dc 0 ac 1

.include mid_code.inc

* reference filter with its own sources and loads, code pins driven directly
rsrc_ref iin_ref 0 10meg
csrc_ref iin_ref 0 10p
iin_ref_src 0 iin_ref dc 0 ac 1
vload_ref vterm_ref 0 0.6
rload_ref iout_ref vterm_ref 10k
cload_ref iout_ref 0 1p
ibias_ref_src 0 ibias_ref 1u
rbias_ref ibias_ref 0 1g
biref_ref 0 iref_ref i=100n*(temper+273.15)/300.15*v(vdd)/{vdd}
rref_ref iref_ref 0 1g
vhi hi 0 {vdd}
xref vdd 0 iin_ref iout_ref ibias_ref iref_ref hi 0 0 0 0 0 hi hi hi hi 0 hi tleg_ref v1_ref v2_ref shelf_filter
rleg_ref tleg_ref 0 1g

.control
ac dec 40 100 10k
let gip = db(i(vload))
let gref = db(i(vload_ref))
meas ac ip6k_db find gip at=6000
meas ac ref6k_db find gref at=6000
let gain_delta_db = abs(ip6k_db - ref6k_db)
print gain_delta_db
.endc
.end
