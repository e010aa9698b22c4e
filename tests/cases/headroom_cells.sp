* small cells netlist for the headroom tests
.subckt conveyor vdd vss iin out vbn vbp
XND1 iin vbn vss vss sg13_lv_nmos w=10u l=10u $ sink
XPD dcg dcg vdd vdd sg13_lv_pmos w=80u l=5u
+ ng=8
XCW1 iin vss cparasitic c=50f
.ends conveyor
.subckt buffer vdd vss inp out
XMS out inp vss vss sg13_lv_nmos w=10u l=2u
.ends buffer
.subckt logcore vdd vss in v1
XMC1 dc vg vu vss sg13_lv_nmos w=110u l=2u ng=11
XF1 vdd vss in v1 buffer
XC1 v1 vss cap_cmim w=57.7u l=57.7u
.ends logcore
.subckt output_mirror vdd vss ey iout
XTN a b c vss sg13_lv_nmos w=1u l=0.13u
.ends output_mirror
.subckt flatcore vdd vss in v1
X0 dc vg vu vss sg13_lv_nmos w=5u l=2u
X1 vss vss vss vss sg13_lv_nmos w=5u l=2u
X2 vu vg dc vss sg13_lv_nmos w=5u l=2u
.ends flatcore
