// Test decoder for the analog test mux and the tuning DAC.
// One mux channel at most is on, and reset turns every channel off and
// parks the DAC at mid code.
module test_decoder (
    input  logic       rst_n,
    input  logic       test_en,
    input  logic [1:0] test_sel,
    input  logic [4:0] dac_code,
    output logic [3:0] ch_on,
    output logic [3:0] ch_off,
    output logic [4:0] code,
    output logic [4:0] code_b
);

    localparam logic [4:0] MidCode = 5'd16;

    // Channel select
    for (genvar k = 0; k < 4; k++) begin : g_channel
        assign ch_on[k] = rst_n & test_en & (test_sel == k);
    end

    assign ch_off = ~ch_on;

    // DAC code
    assign code   = rst_n ? dac_code : MidCode;
    assign code_b = ~code;

endmodule
