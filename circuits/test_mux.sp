* analog test mux, four T-switches onto tbus

.subckt test_mux vdd vss in_node v1 v2 tleg tbus ch_on3 ch_on2 ch_on1 ch_on0
+ ch_off3 ch_off2 ch_off1 ch_off0

* In an off channel the node-side NMOS sits at V_GS = 0, with the shunted
* middle node as its source, and it sets the leakage into in_node, v1 and v2.
* Two minimum-length devices are stacked there because in this PDK the
* shortest channel has the highest threshold (0.17 nA at L = 0.13 um against
* 1 nA at L = 10 um for W = 0.15 um, ff and 70 C).

* channel 0, filter input
XR0 in_node a0 vss rppd w=0.5u l=39u $ 20 kohm, keeps the tester's 100 pF off the conveyor loop
XN0A a0 ch_on0 b0 vss sg13_lv_nmos w=0.15u l=0.13u $ stacked minimum devices, least leakage at V_GS = 0
XN0B b0 ch_on0 m0 vss sg13_lv_nmos w=0.15u l=0.13u
XP0A a0 ch_off0 m0 vdd sg13_lv_pmos w=2u l=0.3u $ helps only near 0.5 V at ss, no channel leakage since V_SG is negative when off
XS0 m0 ch_off0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ shunt, sinks only leakage
XN0C m0 ch_on0 tbus vss sg13_lv_nmos w=0.3u l=0.13u $ small, it leaks off tbus while another channel is read
XP0C m0 ch_off0 tbus vdd sg13_lv_pmos w=2u l=0.3u

* channel 1, follower of state 1
XR1 v1 a1 vss rhigh w=0.5u l=62u $ 200 kohm, isolates the follower from the tester's 100 pF
XN1A a1 ch_on1 b1 vss sg13_lv_nmos w=0.15u l=0.13u
XN1B b1 ch_on1 m1 vss sg13_lv_nmos w=0.15u l=0.13u
XP1A a1 ch_off1 m1 vdd sg13_lv_pmos w=2u l=0.3u
XS1 m1 ch_off1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XN1C m1 ch_on1 tbus vss sg13_lv_nmos w=0.3u l=0.13u
XP1C m1 ch_off1 tbus vdd sg13_lv_pmos w=2u l=0.3u

* channel 2, follower of state 2
XR2 v2 a2 vss rhigh w=0.5u l=62u $ 200 kohm
XN2A a2 ch_on2 b2 vss sg13_lv_nmos w=0.15u l=0.13u
XN2B b2 ch_on2 m2 vss sg13_lv_nmos w=0.15u l=0.13u
XP2A a2 ch_off2 m2 vdd sg13_lv_pmos w=2u l=0.3u
XS2 m2 ch_off2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XN2C m2 ch_on2 tbus vss sg13_lv_nmos w=0.3u l=0.13u
XP2C m2 ch_off2 tbus vdd sg13_lv_pmos w=2u l=0.3u

* channel 3, output test leg, no resistor
XN3A tleg ch_on3 m3 vss sg13_lv_nmos w=2u l=0.13u $ below 1 kohm near 0 V, where the 3 uA leg sits
XP3A tleg ch_off3 m3 vdd sg13_lv_pmos w=2u l=0.3u
XS3 m3 ch_off3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XN3C m3 ch_on3 tbus vss sg13_lv_nmos w=2u l=0.13u $ its leakage loads tbus when another channel is read
XP3C m3 ch_off3 tbus vdd sg13_lv_pmos w=2u l=0.3u
.ends test_mux
