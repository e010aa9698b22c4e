* thd: 1 kHz at 1 uA peak, five whole periods after 2 ms of settling
.include ../circuits/shelf_filter.sp
.include ../circuits/shelf_ip.sp
.include fixture.inc

vdd vdd 0 {vdd}
iin_src 0 iin sin(0 1u 1k)

.include mid_code.inc

.control
set wr_singlescale
set wr_vecnames
tran 1u 7m 0 2u
let iout = i(vload)
wrdata thd.txt iout
.endc
.end
