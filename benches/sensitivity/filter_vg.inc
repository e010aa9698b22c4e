* shelf_filter with the core gate bias brought out on both sides, vgb from
* bias_gen and vg into the core, driven at mid code with the test leg off

.subckt shelf_filter_vg vdd vss iin iout ibias iref vgb vg
XBIAS vdd vss ibias vbp vgb vbc bias_gen
XCONV vdd vss iin comp ibias vbp conveyor
XDAC vdd vss iref tun1c tun1e tun2c tun2e vdd vss vss vss vss vss vdd vdd vdd vdd tuning_dac
XCORE vdd vss comp ey vg vbc ibias vbp tun1c tun1e tun2c tun2e v1 v2 logcore
XOUT vdd vss ey iout tleg ibias vbp vss vdd output_mirror
.ends shelf_filter_vg

* bench sources and loads as benches/fixture.inc
rsrc iin 0 10meg
csrc iin 0 10p
vload vterm 0 0.6
rload iout vterm 10k
cload iout 0 1p
ibias_src 0 ibias_in 1u
vibias ibias_in ibias 0
rbias ibias_in 0 1g
biref 0 iref_in i=100n*(temper+273.15)/300.15*v(vdd)/{vdd}
viref iref_in iref 0
rref iref_in 0 1g
.option rshunt=1e12

vdd vdd 0 {vdd}
iin_src 0 iin sin(0 1u 1k)
