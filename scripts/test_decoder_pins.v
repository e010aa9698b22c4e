// Pin order of the test decoder's SPICE subcircuit, as circuits/shelf_ip.sp instantiates it
module test_decoder_pins (
    inout  vdd,
    inout  vss,
    input  rst_n,
    input  test_en,
    input  test_sel1,
    input  test_sel0,
    input  dac_code4,
    input  dac_code3,
    input  dac_code2,
    input  dac_code1,
    input  dac_code0,
    output ch_on3,
    output ch_on2,
    output ch_on1,
    output ch_on0,
    output ch_off3,
    output ch_off2,
    output ch_off1,
    output ch_off0,
    output code4,
    output code3,
    output code2,
    output code1,
    output code0,
    output code_b4,
    output code_b3,
    output code_b2,
    output code_b1,
    output code_b0
);

    test_decoder core (
        .rst_n   (rst_n),
        .test_en (test_en),
        .test_sel({test_sel1, test_sel0}),
        .dac_code({dac_code4, dac_code3, dac_code2, dac_code1, dac_code0}),
        .ch_on   ({ch_on3, ch_on2, ch_on1, ch_on0}),
        .ch_off  ({ch_off3, ch_off2, ch_off1, ch_off0}),
        .code    ({code4, code3, code2, code1, code0}),
        .code_b  ({code_b4, code_b3, code_b2, code_b1, code_b0})
    );

endmodule
