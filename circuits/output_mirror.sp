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
* The gate sits about 4.4 U_T below ey (115 mV at tt), the V_SG difference of a PMOS
* follower and a denser PMOS diode that share a well, so the knees of XPM1 and XPC1
* move with ey as the current swings. An NMOS follower from ey was no use here: its
* V_GS falls by about 150 mV from ss at 0 C to ff at 70 C, where the shift may move
* by no more than about 40 mV. XPT must source more than XNT sinks, or XPF turns off
* and the gate drops by the whole V_SD of XPT; the difference, about 12 nA, runs in XPF.
XPT track vbp vdd vdd sg13_lv_pmos w=2u l=16u $ 62.5 nA, an eighth of a PMOS bias unit's W/L
XPF vss ey track track sg13_lv_pmos w=80u l=2u ng=8 $ deep weak inversion, its low V_SG leaves XPT room at ff and +2.7 uA
XPD vcp vcp track track sg13_lv_pmos w=6u l=2u $ about 30 times XPF's density, so the shift is PTAT like the knees
XNT vcp vbn vss vss sg13_lv_nmos w=1u l=20u $ 50 nA, a twentieth of the bias unit

* wire loads
XCW1 iout vss cparasitic c=50f
XCW2 ey vss cparasitic c=30f
.ends output_mirror
