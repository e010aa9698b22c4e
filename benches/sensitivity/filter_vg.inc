* shelf_filter with the core gate bias brought out on both sides, vgb from
* bias_gen and vg into the core, driven at mid code with the test leg off

.subckt shelf_filter_vg vdd vss iin iout ibias iref vgb vg
XBIAS vdd vss ibias vbp vgb vbc bias_gen
XCONV vdd vss iin comp ibias vbp conveyor
XDAC vdd vss iref tun1c tun1e tun2c tun2e vdd vss vss vss vss vss vdd vdd vdd vdd tuning_dac
XCORE vdd vss comp ey vg vbc ibias vbp tun1c tun1e tun2c tun2e v1 v2 logcore
XOUT vdd vss ey iout tleg ibias vbp vss vdd output_mirror
.ends shelf_filter_vg

.include ../fixture.inc

vdd vdd 0 {vdd}
iin_src 0 iin sin(0 1u 1k)
