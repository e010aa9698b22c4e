* shelving filter: conveyor, bias, tuning DAC, log-domain core, output mirror

.subckt shelf_filter vdd vss iin iout ibias iref code4 code3 code2 code1 code0
+ code_b4 code_b3 code_b2 code_b1 code_b0 leg_on leg_off tleg v1 v2
XBIAS vdd vss ibias vbp vg vbc bias_gen
XCONV vdd vss iin comp ibias vbp conveyor
XDAC vdd vss iref tun1c tun1e tun2c tun2e code4 code3 code2 code1 code0 code_b4 code_b3 code_b2 code_b1 code_b0 tuning_dac
XCORE vdd vss comp ey vg vbc ibias vbp tun1c tun1e tun2c tun2e v1 v2 logcore
XOUT vdd vss ey iout tleg ibias vbp leg_on leg_off output_mirror
.ends shelf_filter
