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
XMFSa vdd in xmfs_1 vss sg13_lv_nmos w=0.4u l=10u $ dense follower, 0.4u/20u as a stack, sets the level of in at slow
XMFSb xmfs_1 in mfg vss sg13_lv_nmos w=0.4u l=10u $ second half of the follower
XMFBa mfg vbn xmfb_1 vss sg13_lv_nmos w=10u l=10u $ follower bias, five units in series, 200 nA
XMFBb xmfb_1 vbn xmfb_2 vss sg13_lv_nmos w=10u l=10u $ bias stack
XMFBc xmfb_2 vbn xmfb_3 vss sg13_lv_nmos w=10u l=10u $ bias stack
XMFBd xmfb_3 vbn xmfb_4 vss sg13_lv_nmos w=10u l=10u $ bias stack
XMFBe xmfb_4 vbn vss vss sg13_lv_nmos w=10u l=10u $ bias stack
XCC1 in vss cap_cmim w=57.7u l=57.7u $ 20 pF dominant pole of the compressor loop, below the follower pole
XCC2 in vss cap_cmim w=57.7u l=57.7u
XCC3 in vss cap_cmim w=57.7u l=57.7u
XCC4 in vss cap_cmim w=57.7u l=57.7u

* integrator 1, E-cell I_tun1*x2/x1
XME1R d1r g1 v1 vss sg13_lv_nmos w=18u l=6u ng=2 $ W/L 3 at 16 nA, weak inversion, 108 um2 for flicker
XME1RCa g1d g1d xme1rc_1 vss sg13_lv_nmos w=1u l=10u $ dense diode, 1u/20u as a stack, V_GS clear of its knee at fast
XME1RCb xme1rc_1 g1d d1r vss sg13_lv_nmos w=1u l=10u $ second half of the diode
XME1F vdd g1d g1 vss sg13_lv_nmos w=0.15u l=10u $ dense lift, strong inversion, gives the diode drain its room
XME1FBa g1 vbn xme1fb_1 vss sg13_lv_nmos w=10u l=10u $ lift bias, five units in series, 200 nA
XME1FBb xme1fb_1 vbn xme1fb_2 vss sg13_lv_nmos w=10u l=10u $ bias stack
XME1FBc xme1fb_2 vbn xme1fb_3 vss sg13_lv_nmos w=10u l=10u $ bias stack
XME1FBd xme1fb_3 vbn xme1fb_4 vss sg13_lv_nmos w=10u l=10u $ bias stack
XME1FBe xme1fb_4 vbn vss vss sg13_lv_nmos w=10u l=10u $ bias stack
XME1O d1o g1 v2 vss sg13_lv_nmos w=18u l=6u ng=2 $ matched to the reference
XME1OCa v1c g1d xme1oc_1 vss sg13_lv_nmos w=1u l=10u $ copy of the diode, holds d1o at d1r
XME1OCb xme1oc_1 g1d d1o vss sg13_lv_nmos w=1u l=10u $ second half of the cascode
XME1K g1d vss cap_cmim w=24u l=24u $ 860 fF, crossing near 80 kHz, well under follower 1

* integrator 2, E-cell I_tun2*(u/2)/x2
XME2R d2r g2 v2 vss sg13_lv_nmos w=60u l=2u ng=6 $ W/L 30 at 163 nA, weak inversion, 120 um2
XME2RC g2d g2d d2r vss sg13_lv_nmos w=3u l=10u $ dense diode, V_GS clear of its own knee at ff, copied to the output cascode
XME2F vdd g2d g2 vss sg13_lv_nmos w=0.28u l=10u $ dense lift, so d2r keeps its room at 267 nA
XME2FBa g2 vbn xme2fb_1 vss sg13_lv_nmos w=8u l=10u $ lift bias, three 8u units in series, 267 nA
XME2FBb xme2fb_1 vbn xme2fb_2 vss sg13_lv_nmos w=8u l=10u $ bias stack
XME2FBc xme2fb_2 vbn vss vss sg13_lv_nmos w=8u l=10u $ bias stack
XME2O d2o g2 vu vss sg13_lv_nmos w=60u l=2u ng=6 $ matched to the reference
XME2OC v2c g2d d2o vss sg13_lv_nmos w=3u l=10u $ holds d2o at d2r
XME2KR g2d g2k vss rhigh w=0.5u l=85u $ 276 kohm, a zero near 47 kHz ahead of the return through C2 and follower 2
XME2K1 g2k vss cap_cmim w=64u l=64u $ 6.1 pF, with XME2K2 the dominant pole of the loop
XME2K2 g2k vss cap_cmim w=64u l=64u $ second half of the loop capacitor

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
XF1 vdd vss v1c v1 vbp vbn xf1_nb state_follower
XF2 vdd vss v2c v2 vbp vbn xf2_nb state_follower

* follower compensation, one size each
* Follower 2 sits inside the E-cell 2 loop and crosses above it, so its pole stays
* higher than follower 1's, which needs the lower crossing at 2.7 uA.
XCF1 xf1_nb vss cap_cmim w=44u l=44u $ 2.9 pF
XCF2 xf2_nb vss cap_cmim w=40u l=40u $ 2.4 pF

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
.subckt state_follower vdd vss inp out vbp vbn nb
XNTa tail vbn xnt_1 vss sg13_lv_nmos w=10u l=10u $ tail, three units in series, 333 nA
XNTb xnt_1 vbn xnt_2 vss sg13_lv_nmos w=10u l=10u $ tail stack
XNTc xnt_2 vbn vss vss sg13_lv_nmos w=10u l=10u $ tail stack
XNA na inp tail vss sg13_lv_nmos w=10u l=10u ng=2 $ 200 um2 quiet input pair, weak inversion
XNB nb fb tail vss sg13_lv_nmos w=10u l=10u ng=2 $ matched to XNA
XPA na na vdd vdd sg13_lv_pmos w=15u l=10u ng=3 $ mirror load, 450 um2, lower gm/I than the pair
XPB nb na vdd vdd sg13_lv_pmos w=15u l=10u ng=3 $ matched to XPA
XP2 ob nb vdd vdd sg13_lv_pmos w=10u l=10u ng=2 $ at the load's current density, so nb keeps XNB saturated at slow and 70 C
XND ob ob vss vss sg13_lv_nmos w=1u l=0.5u $ diode of the sink mirror, one finger
XMS out ob vss vss sg13_lv_nmos w=8u l=0.5u ng=8 $ eight fingers, so the ob branch carries an eighth and its pole stays above the crossing
XPSa vss out xps_1 fb sg13_lv_pmos w=6u l=10u $ level shift near strong inversion, 6u/20u as a stack, 120 um2 for noise
XPSb xps_1 out fb fb sg13_lv_pmos w=6u l=10u $ second half of the shifter
XPB2a fb vbp xpb2_1 vdd sg13_lv_pmos w=8u l=8u ng=2 $ shifter bias, two 4u/8u units in parallel
XPB2b xpb2_1 vbp vdd vdd sg13_lv_pmos w=8u l=8u ng=2 $ second pair in series, one unit's current
.ends state_follower
