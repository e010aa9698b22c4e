* thd with vg as drawn: 1 kHz at 1 uA peak
.include filter_vg.inc

xdut vdd 0 iin iout ibias iref vg vg shelf_filter_vg

.control
set wr_singlescale
set wr_vecnames
tran 1u 7m 0 2u
let iout = i(vload)
wrdata thd.txt iout
.endc
.end
