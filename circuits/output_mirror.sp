* cascoded output mirror with a switched test leg

.subckt output_mirror vdd vss ey iout tleg vbn vbp leg_on leg_off

* input, cascode and mirror gate
XPM1 n1 vgm vdd vdd sg13_lv_pmos w=100u l=4u ng=10 $ 400 um2, W/L 25 for a low knee
XPC1 ey vcp n1 vdd sg13_lv_pmos w=80u l=1u ng=8 $ cascode, deep weak inversion for a low knee

* main leg to iout
XPM2 n2 vgm vdd vdd sg13_lv_pmos w=100u l=4u ng=10 $ matched to the input
XPC2 iout vcp n2 vdd sg13_lv_pmos w=80u l=1u ng=8

* test leg, its cascode gate switched
XPM3 n3 vgm vdd vdd sg13_lv_pmos w=100u l=4u ng=10 $ matched to the main leg
XPC3 tleg vcl n3 vdd sg13_lv_pmos w=80u l=1u ng=8
XTN vcp leg_on vcl vss sg13_lv_nmos w=1u l=0.13u $ transmission gate
XTP vcp leg_off vcl vdd sg13_lv_pmos w=1u l=0.13u
XPU vcl leg_on vdd vdd sg13_lv_pmos w=1u l=0.13u $ pulls the cascode off

* ey regulation
* A diode-connected input would hang ey one V_SG below vdd, which is too low for the
* expander cascodes at ss and too high for this stack at ff and 0.3 uA. The amplifier
* holds ey near vbp instead, and XCF carries the loop above its bandwidth, so the mirror
* loop crosses over as a diode-connected mirror would.
XNA na ey tail vss sg13_lv_nmos w=4u l=4u $ weak inversion
XNB vgm vbp tail vss sg13_lv_nmos w=4u l=4u
XNS tail vbn vss vss sg13_lv_nmos w=2u l=10u $ tail, about twice XNT's current
XPA na na vdd vdd sg13_lv_pmos w=8u l=2u $ wide, so XPB keeps its knee below the gate's top at ff
XPB vgm na vdd vdd sg13_lv_pmos w=8u l=2u
XCF ey vgm cap_cmim w=57.7u l=57.7u $ 5 pF feed-forward, about half the gate load

* cascode gate, vgm less a PTAT shift
* XPD hangs from vgm and XPF follows it back up, so the gate sits a PTAT shift below
* vgm, the V_SG difference of a dense diode and a wide follower. The V_SD of XPM1 then
* follows its knee as the current swings. XPT feeds only the follower, from well below
* vdd, which a follower gated by vgm could not have at ff and 0.3 uA. The amplifier
* sources XPD's current into vgm.
XPD dsh dsh vgm vdd sg13_lv_pmos w=1u l=6u $ dense diode, about 450 times the density of XPF
XNT dsh vbn vss vss sg13_lv_nmos w=1u l=10u
XPF vss dsh vcp vdd sg13_lv_pmos w=160u l=2u ng=16 $ deep weak inversion
XPT vcp vbp vdd vdd sg13_lv_pmos w=1u l=8u $ a quarter bias unit

* wire loads
XCW1 iout vss cparasitic c=50f
XCW2 ey vss cparasitic c=30f
.ends output_mirror
