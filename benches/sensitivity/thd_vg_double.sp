* thd with vg impedance doubled by 100 kohm in series, about its own resistance at 1 kHz: 1 kHz at 1 uA peak
.include filter_vg.inc

xdut vdd 0 iin iout ibias iref vgb vg shelf_filter_vg
xrser vgb vg 0 rhigh w=0.5u l=32u

.control
set wr_singlescale
set wr_vecnames
tran 1u 7m 0 2u
let iout = i(vload)
wrdata thd.txt iout
.endc
.end
