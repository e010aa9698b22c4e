* log-domain core: compressor, two integrators, state followers, expanders

.subckt logcore vdd vss in ey vg vbc vbn vbp v1c g1d v2c g2d v1 v2

* compressor, two expander units in parallel, held by a flipped follower
* The shunt works in weak inversion, so its gate barely moves with the signal, and
* a dense follower holds the compressor input above the cascode.
XMC1 dc vg vu vss sg13_lv_nmos w=110u l=2u ng=22 $ expander unit, weak inversion at 1.5 uA
XMC2 dc vg vu vss sg13_lv_nmos w=110u l=2u ng=22 $ second unit, so 3 uA at the expander's density
XMCC1 in vbc dc vss sg13_lv_nmos w=20u l=1u ng=2 $ cascode, holds the drain where the expanders' sit
XMCC2 in vbc dc vss sg13_lv_nmos w=20u l=1u ng=2
XMF vu mfg vss vss sg13_lv_nmos w=10u l=2u ng=4 $ shunt for u plus the E-cell current, near moderate inversion to lift in
XMFS vdd in mfg vss sg13_lv_nmos w=0.3u l=20u $ dense follower lifts the cascode drain clear of the log drains at ff
XMFB mfg vbn vss vss sg13_lv_nmos w=3u l=10u $ follower bias, 175 to 205 nA over the corners at its low V_DS
XCC1 in vss cap_cmim w=57.7u l=57.7u $ 20 pF dominant pole of the compressor loop, below the follower pole
XCC2 in vss cap_cmim w=57.7u l=57.7u
XCC3 in vss cap_cmim w=57.7u l=57.7u
XCC4 in vss cap_cmim w=57.7u l=57.7u

* integrator 1, E-cell I_tun1*x2/x1
XME1R d1r g1 v1 vss sg13_lv_nmos w=18u l=6u ng=2 $ W/L 3 at 16 nA, weak inversion, 108 um2 for flicker
XME1RC g1d g1d d1r vss sg13_lv_nmos w=0.2u l=10u $ dense diode, V_GS clear of its own knee at ff, copied to the output cascode
XME1F vdd g1d g1 vss sg13_lv_nmos w=0.15u l=12u $ follower lifts the diode drain clear of the knee
XME1FB g1 vbn vss vss sg13_lv_nmos w=3u l=10u $ 300 nA, follower pole well above the loop crossing, and V_GS of XME1F to match the denser diode
XME1O d1o g1 v2 vss sg13_lv_nmos w=18u l=6u ng=2 $ matched to the reference
XME1OC v1c g1d d1o vss sg13_lv_nmos w=0.2u l=10u $ holds d1o at d1r, so both see one V_DS
XME1K g1d vss cap_cmim w=10u l=10u $ 150 fF, loop crossing below the follower's pole at g1

* integrator 2, E-cell I_tun2*(u/2)/x2
XME2R d2r g2 v2 vss sg13_lv_nmos w=60u l=2u ng=6 $ W/L 30 at 163 nA, weak inversion, 120 um2
XME2RC g2d g2d d2r vss sg13_lv_nmos w=3u l=10u $ dense diode, V_GS clear of its own knee at ff, copied to the output cascode
XME2F vdd g2d g2 vss sg13_lv_nmos w=0.6u l=10u $ follower lifts the diode drain clear of the knee
XME2FB g2 vbn vss vss sg13_lv_nmos w=8u l=10u $ 800 nA, follower pole well above the loop crossing, and V_GS of XME2F to match the denser diode
XME2O d2o g2 vu vss sg13_lv_nmos w=60u l=2u ng=6 $ matched to the reference
XME2OC v2c g2d d2o vss sg13_lv_nmos w=3u l=10u $ holds d2o at d2r
XME2K g2d vss cap_cmim w=70u l=70u $ 7.3 pF, loop crossing below the follower's pole at g2

* state capacitors, 5 pF units
* The capacitors return to vg, not ground. Noise on vg then moves the states with
* the compressor, so the expanders see little of it.
XC1_1 v1c vg cap_cmim w=57.7u l=57.7u $ C1 is 20 units
XC1_2 v1c vg cap_cmim w=57.7u l=57.7u
XC1_3 v1c vg cap_cmim w=57.7u l=57.7u
XC1_4 v1c vg cap_cmim w=57.7u l=57.7u
XC1_5 v1c vg cap_cmim w=57.7u l=57.7u
XC1_6 v1c vg cap_cmim w=57.7u l=57.7u
XC1_7 v1c vg cap_cmim w=57.7u l=57.7u
XC1_8 v1c vg cap_cmim w=57.7u l=57.7u
XC1_9 v1c vg cap_cmim w=57.7u l=57.7u
XC1_10 v1c vg cap_cmim w=57.7u l=57.7u
XC1_11 v1c vg cap_cmim w=57.7u l=57.7u
XC1_12 v1c vg cap_cmim w=57.7u l=57.7u
XC1_13 v1c vg cap_cmim w=57.7u l=57.7u
XC1_14 v1c vg cap_cmim w=57.7u l=57.7u
XC1_15 v1c vg cap_cmim w=57.7u l=57.7u
XC1_16 v1c vg cap_cmim w=57.7u l=57.7u
XC1_17 v1c vg cap_cmim w=57.7u l=57.7u
XC1_18 v1c vg cap_cmim w=57.7u l=57.7u
XC1_19 v1c vg cap_cmim w=57.7u l=57.7u
XC1_20 v1c vg cap_cmim w=57.7u l=57.7u
XC2_1 v2c vg cap_cmim w=57.7u l=57.7u $ C2 is 8 units
XC2_2 v2c vg cap_cmim w=57.7u l=57.7u
XC2_3 v2c vg cap_cmim w=57.7u l=57.7u
XC2_4 v2c vg cap_cmim w=57.7u l=57.7u
XC2_5 v2c vg cap_cmim w=57.7u l=57.7u
XC2_6 v2c vg cap_cmim w=57.7u l=57.7u
XC2_7 v2c vg cap_cmim w=57.7u l=57.7u
XC2_8 v2c vg cap_cmim w=57.7u l=57.7u

* state followers
XF1 vdd vss v1c v1 vbp vbn state_follower
XF2 vdd vss v2c v2 vbp vbn state_follower

* expanders
XMX1 dx1 vg v1 vss sg13_lv_nmos w=110u l=2u ng=22 $ one unit, x1
XMX2 dx2 vg v2 vss sg13_lv_nmos w=110u l=2u ng=22 $ one unit, x2
XMXC1 ey vbc dx1 vss sg13_lv_nmos w=20u l=1u ng=2 $ cascode, same density as the compressor's
XMXC2 ey vbc dx2 vss sg13_lv_nmos w=20u l=1u ng=2

.ends logcore

* The follower's output sits one PMOS V_SG below its input. Every reader of a state
* uses that output, so the shift drops out, and it gives the E-cell cascodes their
* drain headroom. The shifter runs near strong inversion, so the shift holds up at ff
* and 70 C, and the NMOS input pair takes the raised input. A PMOS stage and an NMOS
* mirror bring the pair's output down to the sink's weak-inversion gate.
.subckt state_follower vdd vss inp out vbp vbn
XNT tail vbn vss vss sg13_lv_nmos w=1u l=10u $ 100 nA tail, a tenth of the bias unit
XNA na inp tail vss sg13_lv_nmos w=3u l=15u $ dense, so the tail sits low under the raised input at ss
XNB nb fb tail vss sg13_lv_nmos w=3u l=15u
XPA na na vdd vdd sg13_lv_pmos w=4u l=4u $ mirror load
XPB nb na vdd vdd sg13_lv_pmos w=4u l=4u
XCF nb vss cap_cmim w=14u l=14u $ 300 fF dominant pole, margin held where the states carry least
XP2 ob nb vdd vdd sg13_lv_pmos w=4u l=4u $ as dense as the load, so nb keeps XPB saturated down to a tenth of the sink current
XND ob ob vss vss sg13_lv_nmos w=0.4u l=2u $ diode of the sink mirror, one tenth
XMS out ob vss vss sg13_lv_nmos w=4u l=2u $ weak inversion sink, gate kept above the mirror knee
XPS vss out fb fb sg13_lv_pmos w=1u l=5u $ level shift near strong inversion, well tied to source for unity gain
XPB2 fb vbp vdd vdd sg13_lv_pmos w=4u l=8u ng=2 $ one bias unit, 250 nA
.ends state_follower
