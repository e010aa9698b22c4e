// Decoder outputs under reset with unknown, floating and random inputs
`timescale 1ns / 1ps

module test_decoder_reset_tb;

    logic       rst_n;
    logic       test_en;
    logic [1:0] test_sel;
    logic [4:0] dac_code;
    logic [3:0] ch_on;
    logic [3:0] ch_off;
    logic [4:0] code;
    logic [4:0] code_b;

    test_decoder dut (
        .rst_n   (rst_n),
        .test_en (test_en),
        .test_sel(test_sel),
        .dac_code(dac_code),
        .ch_on   (ch_on),
        .ch_off  (ch_off),
        .code    (code),
        .code_b  (code_b)
    );

    localparam logic [17:0] ResetOutputs = {4'b0000, 4'b1111, 5'b10000, 5'b01111};
    localparam int RandomVectors = 500;

    integer seed = 7;
    integer vectors = 0;
    integer unknowns = 0;
    integer mismatches = 0;
    logic [17:0] outputs;

    task automatic check(input string label);
        #10;
        outputs = {ch_on, ch_off, code, code_b};
        for (int bit_index = 0; bit_index < 18; bit_index++) begin
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
                unknowns = unknowns + 1;
            else if (outputs[bit_index] !== ResetOutputs[bit_index])
                mismatches = mismatches + 1;
        end
        if (outputs !== ResetOutputs && vectors < 10)
            $display("%s: test_en=%b test_sel=%b dac_code=%b gave %b",
                     label, test_en, test_sel, dac_code, outputs);
        vectors = vectors + 1;
    endtask

    // One input bit picked from 0, 1, x and z
    function automatic logic any_level();
        case ($unsigned($random(seed)) % 4)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    initial begin
        rst_n = 1'b0;

        {test_en, test_sel, dac_code} = 'x;
        check("all x");
        {test_en, test_sel, dac_code} = 'z;
        check("all z");

        for (int index = 0; index < RandomVectors; index++) begin
            {test_en, test_sel, dac_code} = $random(seed);
            check("random");
        end

        for (int index = 0; index < RandomVectors; index++) begin
            test_en = any_level();
            for (int bit_index = 0; bit_index < 2; bit_index++)
                test_sel[bit_index] = any_level();
            for (int bit_index = 0; bit_index < 5; bit_index++)
                dac_code[bit_index] = any_level();
            check("mixed");
        end

        $display("vectors = %0d", vectors);
        $display("unknowns = %0d", unknowns);
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
