* tuning DAC, 5-bit current steering, PMOS sources in a ratio of 10

* unit for I_tun1, 0.955 nA
.subckt tuning_dac_unit1 d g vdd
XS1 s g vdd vdd sg13_lv_pmos w=5u l=10u $ two in series, W/L 0.25 in weak inversion, 100 um2 for flicker
XS2 d g s vdd sg13_lv_pmos w=5u l=10u
.ends tuning_dac_unit1

* unit for I_tun2, 9.55 nA, ten unit1 channels side by side
.subckt tuning_dac_unit10 d g vdd
XS1 s g vdd vdd sg13_lv_pmos w=50u l=10u ng=10 $ ten unit1 stacks
XS2 d g s vdd sg13_lv_pmos w=50u l=10u ng=10
.ends tuning_dac_unit10

.subckt tuning_dac vdd vss iref itun1c itun1e itun2c itun2e code4 code3 code2 code1 code0
+ code_b4 code_b3 code_b2 code_b1 code_b0

* iref into a cascoded NMOS mirror
* NMOS units at nA levels fail at ff and 70 C, where V_GS nears zero, so iref is
* turned around at 100 nA with dense devices and the units are PMOS.
XNR r1 iref vss vss sg13_lv_nmos w=0.5u l=10u $ dense, V_GS clear of the knee at ff
XNRC iref iref r1 vss sg13_lv_nmos w=10u l=2u $ wide, so r1 sits a few U_T above ground
XNM m1 iref vss vss sg13_lv_nmos w=0.5u l=10u $ matched to the reference
XNMC pref iref m1 vss sg13_lv_nmos w=10u l=2u $ holds m1 at r1

* PMOS reference, 104.7 unit1 stacks with the same 5 um fingers
XPR1 ps pref vdd vdd sg13_lv_pmos w=523.5u l=10u ng=105
XPR2 pref pref ps vdd sg13_lv_pmos w=523.5u l=10u ng=105
XCW1 pref vss cparasitic c=100f $ gate line across the array
XCF pref vdd cap_cmim w=10u l=10u $ 150 fF against pickup on the gate line

* itun1c, always-on unit and five bits
XA1c itun1c pref vdd tuning_dac_unit1
XB1c_0_0 n1c_0 pref vdd tuning_dac_unit1
XB1c_1_0 n1c_1 pref vdd tuning_dac_unit1
XB1c_1_1 n1c_1 pref vdd tuning_dac_unit1
XB1c_2_0 n1c_2 pref vdd tuning_dac_unit1
XB1c_2_1 n1c_2 pref vdd tuning_dac_unit1
XB1c_2_2 n1c_2 pref vdd tuning_dac_unit1
XB1c_2_3 n1c_2 pref vdd tuning_dac_unit1
XB1c_3_0 n1c_3 pref vdd tuning_dac_unit1
XB1c_3_1 n1c_3 pref vdd tuning_dac_unit1
XB1c_3_2 n1c_3 pref vdd tuning_dac_unit1
XB1c_3_3 n1c_3 pref vdd tuning_dac_unit1
XB1c_3_4 n1c_3 pref vdd tuning_dac_unit1
XB1c_3_5 n1c_3 pref vdd tuning_dac_unit1
XB1c_3_6 n1c_3 pref vdd tuning_dac_unit1
XB1c_3_7 n1c_3 pref vdd tuning_dac_unit1
XB1c_4_0 n1c_4 pref vdd tuning_dac_unit1
XB1c_4_1 n1c_4 pref vdd tuning_dac_unit1
XB1c_4_2 n1c_4 pref vdd tuning_dac_unit1
XB1c_4_3 n1c_4 pref vdd tuning_dac_unit1
XB1c_4_4 n1c_4 pref vdd tuning_dac_unit1
XB1c_4_5 n1c_4 pref vdd tuning_dac_unit1
XB1c_4_6 n1c_4 pref vdd tuning_dac_unit1
XB1c_4_7 n1c_4 pref vdd tuning_dac_unit1
XB1c_4_8 n1c_4 pref vdd tuning_dac_unit1
XB1c_4_9 n1c_4 pref vdd tuning_dac_unit1
XB1c_4_10 n1c_4 pref vdd tuning_dac_unit1
XB1c_4_11 n1c_4 pref vdd tuning_dac_unit1
XB1c_4_12 n1c_4 pref vdd tuning_dac_unit1
XB1c_4_13 n1c_4 pref vdd tuning_dac_unit1
XB1c_4_14 n1c_4 pref vdd tuning_dac_unit1
XB1c_4_15 n1c_4 pref vdd tuning_dac_unit1
XSO1c_0 itun1c code_b0 n1c_0 vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum size, the least leakage at ff and 70 C
XSD1c_0 vss code0 n1c_0 vdd sg13_lv_pmos w=0.15u l=0.13u $ steers to ground, so every unit keeps its current
XSO1c_1 itun1c code_b1 n1c_1 vdd sg13_lv_pmos w=0.15u l=0.13u
XSD1c_1 vss code1 n1c_1 vdd sg13_lv_pmos w=0.15u l=0.13u
XSO1c_2 itun1c code_b2 n1c_2 vdd sg13_lv_pmos w=0.15u l=0.13u
XSD1c_2 vss code2 n1c_2 vdd sg13_lv_pmos w=0.15u l=0.13u
XSO1c_3 itun1c code_b3 n1c_3 vdd sg13_lv_pmos w=0.15u l=0.13u
XSD1c_3 vss code3 n1c_3 vdd sg13_lv_pmos w=0.15u l=0.13u
XSO1c_4 itun1c code_b4 n1c_4 vdd sg13_lv_pmos w=0.15u l=0.13u
XSD1c_4 vss code4 n1c_4 vdd sg13_lv_pmos w=0.15u l=0.13u

* itun1e, always-on unit and five bits
XA1e itun1e pref vdd tuning_dac_unit1
XB1e_0_0 n1e_0 pref vdd tuning_dac_unit1
XB1e_1_0 n1e_1 pref vdd tuning_dac_unit1
XB1e_1_1 n1e_1 pref vdd tuning_dac_unit1
XB1e_2_0 n1e_2 pref vdd tuning_dac_unit1
XB1e_2_1 n1e_2 pref vdd tuning_dac_unit1
XB1e_2_2 n1e_2 pref vdd tuning_dac_unit1
XB1e_2_3 n1e_2 pref vdd tuning_dac_unit1
XB1e_3_0 n1e_3 pref vdd tuning_dac_unit1
XB1e_3_1 n1e_3 pref vdd tuning_dac_unit1
XB1e_3_2 n1e_3 pref vdd tuning_dac_unit1
XB1e_3_3 n1e_3 pref vdd tuning_dac_unit1
XB1e_3_4 n1e_3 pref vdd tuning_dac_unit1
XB1e_3_5 n1e_3 pref vdd tuning_dac_unit1
XB1e_3_6 n1e_3 pref vdd tuning_dac_unit1
XB1e_3_7 n1e_3 pref vdd tuning_dac_unit1
XB1e_4_0 n1e_4 pref vdd tuning_dac_unit1
XB1e_4_1 n1e_4 pref vdd tuning_dac_unit1
XB1e_4_2 n1e_4 pref vdd tuning_dac_unit1
XB1e_4_3 n1e_4 pref vdd tuning_dac_unit1
XB1e_4_4 n1e_4 pref vdd tuning_dac_unit1
XB1e_4_5 n1e_4 pref vdd tuning_dac_unit1
XB1e_4_6 n1e_4 pref vdd tuning_dac_unit1
XB1e_4_7 n1e_4 pref vdd tuning_dac_unit1
XB1e_4_8 n1e_4 pref vdd tuning_dac_unit1
XB1e_4_9 n1e_4 pref vdd tuning_dac_unit1
XB1e_4_10 n1e_4 pref vdd tuning_dac_unit1
XB1e_4_11 n1e_4 pref vdd tuning_dac_unit1
XB1e_4_12 n1e_4 pref vdd tuning_dac_unit1
XB1e_4_13 n1e_4 pref vdd tuning_dac_unit1
XB1e_4_14 n1e_4 pref vdd tuning_dac_unit1
XB1e_4_15 n1e_4 pref vdd tuning_dac_unit1
XSO1e_0 itun1e code_b0 n1e_0 vdd sg13_lv_pmos w=0.15u l=0.13u
XSD1e_0 vss code0 n1e_0 vdd sg13_lv_pmos w=0.15u l=0.13u
XSO1e_1 itun1e code_b1 n1e_1 vdd sg13_lv_pmos w=0.15u l=0.13u
XSD1e_1 vss code1 n1e_1 vdd sg13_lv_pmos w=0.15u l=0.13u
XSO1e_2 itun1e code_b2 n1e_2 vdd sg13_lv_pmos w=0.15u l=0.13u
XSD1e_2 vss code2 n1e_2 vdd sg13_lv_pmos w=0.15u l=0.13u
XSO1e_3 itun1e code_b3 n1e_3 vdd sg13_lv_pmos w=0.15u l=0.13u
XSD1e_3 vss code3 n1e_3 vdd sg13_lv_pmos w=0.15u l=0.13u
XSO1e_4 itun1e code_b4 n1e_4 vdd sg13_lv_pmos w=0.15u l=0.13u
XSD1e_4 vss code4 n1e_4 vdd sg13_lv_pmos w=0.15u l=0.13u

* itun2c, always-on unit and five bits
XA2c itun2c pref vdd tuning_dac_unit10
XB2c_0_0 n2c_0 pref vdd tuning_dac_unit10
XB2c_1_0 n2c_1 pref vdd tuning_dac_unit10
XB2c_1_1 n2c_1 pref vdd tuning_dac_unit10
XB2c_2_0 n2c_2 pref vdd tuning_dac_unit10
XB2c_2_1 n2c_2 pref vdd tuning_dac_unit10
XB2c_2_2 n2c_2 pref vdd tuning_dac_unit10
XB2c_2_3 n2c_2 pref vdd tuning_dac_unit10
XB2c_3_0 n2c_3 pref vdd tuning_dac_unit10
XB2c_3_1 n2c_3 pref vdd tuning_dac_unit10
XB2c_3_2 n2c_3 pref vdd tuning_dac_unit10
XB2c_3_3 n2c_3 pref vdd tuning_dac_unit10
XB2c_3_4 n2c_3 pref vdd tuning_dac_unit10
XB2c_3_5 n2c_3 pref vdd tuning_dac_unit10
XB2c_3_6 n2c_3 pref vdd tuning_dac_unit10
XB2c_3_7 n2c_3 pref vdd tuning_dac_unit10
XB2c_4_0 n2c_4 pref vdd tuning_dac_unit10
XB2c_4_1 n2c_4 pref vdd tuning_dac_unit10
XB2c_4_2 n2c_4 pref vdd tuning_dac_unit10
XB2c_4_3 n2c_4 pref vdd tuning_dac_unit10
XB2c_4_4 n2c_4 pref vdd tuning_dac_unit10
XB2c_4_5 n2c_4 pref vdd tuning_dac_unit10
XB2c_4_6 n2c_4 pref vdd tuning_dac_unit10
XB2c_4_7 n2c_4 pref vdd tuning_dac_unit10
XB2c_4_8 n2c_4 pref vdd tuning_dac_unit10
XB2c_4_9 n2c_4 pref vdd tuning_dac_unit10
XB2c_4_10 n2c_4 pref vdd tuning_dac_unit10
XB2c_4_11 n2c_4 pref vdd tuning_dac_unit10
XB2c_4_12 n2c_4 pref vdd tuning_dac_unit10
XB2c_4_13 n2c_4 pref vdd tuning_dac_unit10
XB2c_4_14 n2c_4 pref vdd tuning_dac_unit10
XB2c_4_15 n2c_4 pref vdd tuning_dac_unit10
XSO2c_0 itun2c code_b0 n2c_0 vdd sg13_lv_pmos w=0.15u l=0.13u
XSD2c_0 vss code0 n2c_0 vdd sg13_lv_pmos w=0.15u l=0.13u
XSO2c_1 itun2c code_b1 n2c_1 vdd sg13_lv_pmos w=0.15u l=0.13u
XSD2c_1 vss code1 n2c_1 vdd sg13_lv_pmos w=0.15u l=0.13u
XSO2c_2 itun2c code_b2 n2c_2 vdd sg13_lv_pmos w=0.15u l=0.13u
XSD2c_2 vss code2 n2c_2 vdd sg13_lv_pmos w=0.15u l=0.13u
XSO2c_3 itun2c code_b3 n2c_3 vdd sg13_lv_pmos w=0.15u l=0.13u
XSD2c_3 vss code3 n2c_3 vdd sg13_lv_pmos w=0.15u l=0.13u
XSO2c_4 itun2c code_b4 n2c_4 vdd sg13_lv_pmos w=0.15u l=0.13u
XSD2c_4 vss code4 n2c_4 vdd sg13_lv_pmos w=0.15u l=0.13u

* itun2e, always-on unit and five bits
XA2e itun2e pref vdd tuning_dac_unit10
XB2e_0_0 n2e_0 pref vdd tuning_dac_unit10
XB2e_1_0 n2e_1 pref vdd tuning_dac_unit10
XB2e_1_1 n2e_1 pref vdd tuning_dac_unit10
XB2e_2_0 n2e_2 pref vdd tuning_dac_unit10
XB2e_2_1 n2e_2 pref vdd tuning_dac_unit10
XB2e_2_2 n2e_2 pref vdd tuning_dac_unit10
XB2e_2_3 n2e_2 pref vdd tuning_dac_unit10
XB2e_3_0 n2e_3 pref vdd tuning_dac_unit10
XB2e_3_1 n2e_3 pref vdd tuning_dac_unit10
XB2e_3_2 n2e_3 pref vdd tuning_dac_unit10
XB2e_3_3 n2e_3 pref vdd tuning_dac_unit10
XB2e_3_4 n2e_3 pref vdd tuning_dac_unit10
XB2e_3_5 n2e_3 pref vdd tuning_dac_unit10
XB2e_3_6 n2e_3 pref vdd tuning_dac_unit10
XB2e_3_7 n2e_3 pref vdd tuning_dac_unit10
XB2e_4_0 n2e_4 pref vdd tuning_dac_unit10
XB2e_4_1 n2e_4 pref vdd tuning_dac_unit10
XB2e_4_2 n2e_4 pref vdd tuning_dac_unit10
XB2e_4_3 n2e_4 pref vdd tuning_dac_unit10
XB2e_4_4 n2e_4 pref vdd tuning_dac_unit10
XB2e_4_5 n2e_4 pref vdd tuning_dac_unit10
XB2e_4_6 n2e_4 pref vdd tuning_dac_unit10
XB2e_4_7 n2e_4 pref vdd tuning_dac_unit10
XB2e_4_8 n2e_4 pref vdd tuning_dac_unit10
XB2e_4_9 n2e_4 pref vdd tuning_dac_unit10
XB2e_4_10 n2e_4 pref vdd tuning_dac_unit10
XB2e_4_11 n2e_4 pref vdd tuning_dac_unit10
XB2e_4_12 n2e_4 pref vdd tuning_dac_unit10
XB2e_4_13 n2e_4 pref vdd tuning_dac_unit10
XB2e_4_14 n2e_4 pref vdd tuning_dac_unit10
XB2e_4_15 n2e_4 pref vdd tuning_dac_unit10
XSO2e_0 itun2e code_b0 n2e_0 vdd sg13_lv_pmos w=0.15u l=0.13u
XSD2e_0 vss code0 n2e_0 vdd sg13_lv_pmos w=0.15u l=0.13u
XSO2e_1 itun2e code_b1 n2e_1 vdd sg13_lv_pmos w=0.15u l=0.13u
XSD2e_1 vss code1 n2e_1 vdd sg13_lv_pmos w=0.15u l=0.13u
XSO2e_2 itun2e code_b2 n2e_2 vdd sg13_lv_pmos w=0.15u l=0.13u
XSD2e_2 vss code2 n2e_2 vdd sg13_lv_pmos w=0.15u l=0.13u
XSO2e_3 itun2e code_b3 n2e_3 vdd sg13_lv_pmos w=0.15u l=0.13u
XSD2e_3 vss code3 n2e_3 vdd sg13_lv_pmos w=0.15u l=0.13u
XSO2e_4 itun2e code_b4 n2e_4 vdd sg13_lv_pmos w=0.15u l=0.13u
XSD2e_4 vss code4 n2e_4 vdd sg13_lv_pmos w=0.15u l=0.13u

* wire loads
XCWitun1c itun1c vss cparasitic c=50f
XCWitun1e itun1e vss cparasitic c=50f
XCWitun2c itun2c vss cparasitic c=50f
XCWitun2e itun2e vss cparasitic c=50f
.ends tuning_dac
