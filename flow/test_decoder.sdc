# Test decoder constraints, in ns and pF
current_design test_decoder

# The decoder has no clock of its own. Its inputs come from the chip's registers,
# so the virtual clock stands for their clock. Its 20 ns period is far shorter
# than the mux and the DAC take to settle.
create_clock -name vclk -period 20

# Drivers
# We take every input (rst_n, test_en, test_sel, dac_code) to be a register
# output, the kit's reset flop at drive strength 1 (sg13g2_dfrbp_1), which gives
# a slow edge. OpenSTA adds only the load-dependent part of the driving cell's
# delay, so the input delay carries the flop's clock-to-Q at 1 fF and a 0.1 ns
# clock edge: 0.34 ns in the slow Liberty for -max, 0.15 ns in the fast one for
# -min. Both bounds apply at both corners, which errs on the safe side.
set_driving_cell -lib_cell sg13g2_dfrbp_1 -pin Q -from_pin CLK \
    -input_transition_rise 0.1 -input_transition_fall 0.1 [all_inputs]
set_input_delay -max 0.34 -clock vclk [all_inputs]
set_input_delay -min 0.15 -clock vclk [all_inputs]

# Loads
# Every output drives only MOS gates. Each load below is the summed gate area of
# the switches on that net, times the oxide capacitance of the kit's lv MOS model
# (eps_ox / toxo, 15.4 fF/um2 nmos at toxo 2.24 nm, 17.5 fF/um2 pmos at 1.97 nm).
# Overlap and fringe are left out. A one-off ngspice AC run on the kit's tt models
# with the gate at 1.2 V gave 0.31 fF for a 0.15 x 0.13 um nmos (0.30 fF here)
# and 7.7 fF for a 2 x 0.3 um pmos (10.5 fF here).
#
#   port             gates on the net                              nmos um2  pmos um2  load fF
#   ch_on0..2        mux XN0A, XN0B, XN0C (and channels 1, 2)      0.078     0         1.20
#   ch_off0..2       mux XP0A, XP0C, shunt XS0                     0.039     1.20      21.6
#   ch_on3           mux XN3A, XN3C, leg XTN, XPU                  0.650     0.13      12.3
#   ch_off3          mux XP3A, XP3C, XS3, leg XTP                  0.039     1.33      23.9
#   code0..4         DAC steering to ground XSD, four per bit      0         0.078     1.37
#   code_b0..4       DAC steering to the output XSO, four per bit  0         0.078     1.37
set_load 0.00120 [get_ports {ch_on[0] ch_on[1] ch_on[2]}]
set_load 0.02163 [get_ports {ch_off[0] ch_off[1] ch_off[2]}]
set_load 0.01230 [get_ports {ch_on[3]}]
set_load 0.02391 [get_ports {ch_off[3]}]
set_load 0.00137 [get_ports {code[*] code_b[*]}]

# There is no register after the decoder, and the switches hold no state, so the
# output delays are zero. Setup slack is then the period less the longest path from
# the register clock to a switch gate. Hold slack is the shortest such path against
# a zero requirement: it shows that no output moves before the edge that launched
# it, and is not a margin against a capture flop.
set_output_delay -max 0 -clock vclk [all_outputs]
set_output_delay -min 0 -clock vclk [all_outputs]

# Derate of 5% on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
