* bias generator, all from the ibias pin

.subckt bias_gen vdd vss ibias vbp vcp vg vbc

* NMOS reference, 1 uA
XNR ibias ibias vss vss sg13_lv_nmos w=10u l=10u $ bias unit, 1 uA, area floor of the conveyor sink

* PMOS reference, four 250 nA units
XNP1 vbp ibias vss vss sg13_lv_nmos w=10u l=10u $ 1 uA copy
XPR1 vbp vbp vdd vdd sg13_lv_pmos w=4u l=8u $ 250 nA PMOS bias unit
XPR2 vbp vbp vdd vdd sg13_lv_pmos w=4u l=8u
XPR3 vbp vbp vdd vdd sg13_lv_pmos w=4u l=8u
XPR4 vbp vbp vdd vdd sg13_lv_pmos w=4u l=8u

* cascode gate for the output mirror
XNC vcp ibias vss vss sg13_lv_nmos w=2.5u l=10u $ 250 nA
XPC vcp vcp vdd vdd sg13_lv_pmos w=0.5u l=10u $ narrow, V_SG a cascode margin above the mirror's

* core gate bias, one expander unit lifted by a resistor
XPG1 vg vbp vdd vdd sg13_lv_pmos w=4u l=8u $ 250 nA
XPG2 vg vbp vdd vdd sg13_lv_pmos w=4u l=8u $ 500 nA in all
XNG vg vg sr vss sg13_lv_nmos w=110u l=2u ng=11 $ expander unit at 750 nA, with the cascode bias current
XPB vbc vbp vdd vdd sg13_lv_pmos w=4u l=8u $ 250 nA
XNB vbc vbc vg vss sg13_lv_nmos w=2u l=2u $ denser than the cascodes, so the log drains sit above vg
XRG sr vss vss rhigh w=1u l=190u $ about 330 kohm, puts the state nodes near 0.2 V
XCG1 vg vss cap_cmim w=57.7u l=57.7u $ 10 pF bypass against pickup
XCG2 vg vss cap_cmim w=57.7u l=57.7u
.ends bias_gen
