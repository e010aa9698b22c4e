* bias generator, all from the ibias pin

.subckt bias_gen vdd vss ibias vbp vg vbc

* NMOS reference, 1 uA
XNR ibias ibias vss vss sg13_lv_nmos w=10u l=10u $ bias unit, 1 uA, area floor of the conveyor sink

* PMOS reference, one bias unit
* XNP1 is four copies of XNR in series, so the unit takes a quarter of ibias at the
* same finger width and the ratio holds at every corner.
XNP1A vbp ibias np1 vss sg13_lv_nmos w=10u l=10u $ quarter of XNR, 250 nA
XNP1B np1 ibias np2 vss sg13_lv_nmos w=10u l=10u
XNP1C np2 ibias np3 vss sg13_lv_nmos w=10u l=10u
XNP1D np3 ibias vss vss sg13_lv_nmos w=10u l=10u
XPR1 vbp vbp vdd vdd sg13_lv_pmos w=4u l=8u $ PMOS bias unit, 250 nA, the density every vbp device is sized against

* core gate bias
* XNS sinks the expander replica's current at the gate voltage of the log devices,
* so sr is a V_GS difference that rises with temperature, about 180 mV at ss and 0 C
* and 245 mV at ff and 70 C. A resistor here fell with temperature and left the state
* sinks out of saturation at ff. XNB holds the log drains a fixed number of U_T above sr.
XPG1 vg vbp vdd vdd sg13_lv_pmos w=4u l=8u $ 250 nA
XPG2 vg vbp vdd vdd sg13_lv_pmos w=4u l=8u $ 500 nA in all
XNG vg vg sr vss sg13_lv_nmos w=40u l=2u ng=4 $ expander density at 500 nA, so the states sit at sr
XNS sr vg vss vss sg13_lv_nmos w=1.9u l=10u $ dense, sets sr
XPB vbc vbp vdd vdd sg13_lv_pmos w=4u l=8u $ 250 nA
XNB vbc vbc sr vss sg13_lv_nmos w=0.8u l=10u $ dense, holds the log drains about 6.5 U_T above the states
XCG1 vg vss cap_cmim w=57.7u l=57.7u $ 10 pF bypass against pickup
XCG2 vg vss cap_cmim w=57.7u l=57.7u
.ends bias_gen
