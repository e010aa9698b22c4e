* cascoded output mirror with a switched test leg

.subckt output_mirror vdd vss ey iout tleg vcp leg_on leg_off

* input, wide-swing cascode
XPM1 n1 ey vdd vdd sg13_lv_pmos w=25u l=16u ng=3 $ 400 um2, dense so its V_SG holds both knees at ff
XPC1 ey vcp n1 vdd sg13_lv_pmos w=40u l=1u ng=4 $ cascode, weak inversion for a low knee

* main leg to iout
XPM2 n2 ey vdd vdd sg13_lv_pmos w=25u l=16u ng=3 $ matched to the input
XPC2 iout vcp n2 vdd sg13_lv_pmos w=40u l=1u ng=4

* test leg, its cascode gate switched
XPM3 n3 ey vdd vdd sg13_lv_pmos w=25u l=16u ng=3 $ matched to the main leg
XPC3 tleg vcl n3 vdd sg13_lv_pmos w=40u l=1u ng=4
XTN vcp leg_on vcl vss sg13_lv_nmos w=1u l=0.13u $ transmission gate
XTP vcp leg_off vcl vdd sg13_lv_pmos w=1u l=0.13u
XPU vcl leg_on vdd vdd sg13_lv_pmos w=1u l=0.13u $ pulls the cascode off

* wire loads
XCW1 iout vss cparasitic c=50f
XCW2 ey vss cparasitic c=30f
.ends output_mirror
