* input current conveyor, regulated-cascode common gate

.subckt conveyor vdd vss iin out vbn vbp

* class-A bias sink, 3 uA
XND1 iin vbn vss vss sg13_lv_nmos w=10u l=10u $ three bias units of 100 um2, 300 um2 in all over the sink floor of 200 um2
XND2 iin vbn vss vss sg13_lv_nmos w=10u l=10u
XND3 iin vbn vss vss sg13_lv_nmos w=10u l=10u

* standing current, 1 uA through the common gate and not through the mirror
* The common gate would starve as the input nears I_DC, and its source pole then
* falls into the regulator's crossing. XND4 sinks 1 uA more at the input and XPS1/2
* give it back at the drain node, so XPD still carries I_DC - i_in while the common
* gate keeps 0.8 uA at the top of the THD ladder.
XND4 iin vbn vss vss sg13_lv_nmos w=10u l=10u $ one more bias unit
XPS1 dcg vbp vdd vdd sg13_lv_pmos w=8u l=8u ng=2 $ four bias units in all, returns the 1 uA of XND4
XPS2 dcg vbp vdd vdd sg13_lv_pmos w=8u l=8u ng=2

* regulating amplifier
XMA vreg iin vss vss sg13_lv_nmos w=1u l=5u $ one bias unit, dense so the input sits near 0.3 V
XPL1 vreg vbp vdd vdd sg13_lv_pmos w=4u l=8u $ one bias unit, 250 nA
XCR1 vreg vss cap_cmim w=57.7u l=57.7u $ 10 pF dominant pole, margin at the top of the input swing
XCR2 vreg vss cap_cmim w=57.7u l=57.7u

* common-gate device
XMCG dcg vreg iin vss sg13_lv_nmos w=40u l=1u ng=4 $ wide for a low V_GS under the regulator

* return mirror, sources I_DC - i_in into the core
XPD dcg dcg vdd vdd sg13_lv_pmos w=40u l=10u ng=4 $ 400 um2 flicker floor, dense so XPS keeps its V_SD near the top
XPO out dcg vdd vdd sg13_lv_pmos w=40u l=10u ng=4 $ matched to the diode

* wire loads
XCW1 iin vss cparasitic c=50f
XCW2 out vss cparasitic c=30f
.ends conveyor
