* flat logcore in the extracted form, reduced to the nets that the model bench reads
.subckt logcore vdd vss in ey vg vbc vbn vbp v1c g1d v2c g2d v1 v2
X0 v2c vg cap_cmim l=57.7u w=57.7u
X1 v1c vg cap_cmim l=57.7u w=57.7u
X2 v1c vg cap_cmim l=57.7u w=57.7u
X3 xf2_ob vss cap_cmim l=10u w=10u
X4 dx1 vg v1 vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
X5 v1 vg dx1 vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
X6 dx2 vg v2 vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
X7 ey vbc dx1 vss sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u
+ w=10u l=1u pre_layout=0
X8 v1c g1d d1o vss sg13_lv_nmos w=1.5u l=10u
Cw0 v1c vg 8.5e-14
Cw1 v1c v2c 1.8e-13
Cw2 v1c vss 1.6e-13
Cw3 in vss 1.1e-13
Cw4 v2c vss 5e-14
.ends logcore
