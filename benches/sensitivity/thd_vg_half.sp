* thd with vg impedance halved by a second bias generator on the same node: 1 kHz at 1 uA peak
.include filter_vg.inc

xdut vdd 0 iin iout ibias iref vg vg shelf_filter_vg

* second bias generator, its own 1 uA, only its vg joined
ibias2_src 0 ibias2 1u
rbias2 ibias2 0 1g
xbias2 vdd 0 ibias2 vbp2 vg vbc2 bias_gen

.control
set wr_singlescale
set wr_vecnames
tran 1u 7m 0 2u
let iout = i(vload)
wrdata thd.txt iout
.endc
.end
