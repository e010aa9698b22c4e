* cascoded output mirror with a switched test leg

.subckt output_mirror vdd vss ey iout tleg vbn vbp leg_on leg_off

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

* cascode gate, ey less a PTAT shift
* The gate sits about 4.3 U_T below ey (112 mV at tt), the V_SG difference of a PMOS
* follower and a denser PMOS diode, so the knees of XPM1 and XPC1 move with ey as the
* current swings. An NMOS follower would not do: its V_GS falls by about 150 mV from
* ss at 0 C to ff at 70 C, and the shift may move by no more than about 40 mV.
* XPT must source more than XNT sinks, or XPF turns off and the gate drops by the whole
* V_SD of XPT. Both are sized where their copies hold within 4% over the corners, so
* the 16 nA left for XPF does not move the shift. The wells stay on vdd because, tied
* to track, the junctions of XPF and XPD stalled the operating point at +2.7 uA.
XPT track vbp vdd vdd sg13_lv_pmos w=2u l=20u $ 63 nA, flat over the corners
XPF vss ey track vdd sg13_lv_pmos w=160u l=2u ng=16 $ 16 nA, deep weak inversion, its low V_SG leaves XPT room at +2.7 uA
XPD vcp vcp track vdd sg13_lv_pmos w=12u l=2u $ 46 nA, about 38 times XPF's density
XNT vcp vbn vss vss sg13_lv_nmos w=2u l=40u $ 46 nA, its narrow and long effects cancel over the corners

* wire loads
XCW1 iout vss cparasitic c=50f
XCW2 ey vss cparasitic c=30f
.ends output_mirror
