// Exhaustive check of the test decoder against its own reference model
`timescale 1ns / 1ps

module test_decoder_tb;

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

    integer vectors = 0;
    integer mismatches = 0;
    logic [3:0] expected_on;
    logic [4:0] expected_code;

    task automatic compare(input string name, input logic [4:0] actual,
                           input logic [4:0] expected);
        if (actual !== expected) begin
            mismatches = mismatches + 1;
            if (mismatches <= 10)
                $display("mismatch: rst_n=%b test_en=%b test_sel=%d dac_code=%b %s=%b expected %b",
                         rst_n, test_en, test_sel, dac_code, name, actual, expected);
        end
    endtask

    initial begin
        for (int vector = 0; vector < 512; vector++) begin
            {rst_n, test_en, test_sel, dac_code} = vector[8:0];
            #10;

            // Reference model
            expected_on = 4'b0000;
            if (rst_n === 1'b1 && test_en === 1'b1)
                case (test_sel)
                    2'd0: expected_on = 4'b0001;
                    2'd1: expected_on = 4'b0010;
                    2'd2: expected_on = 4'b0100;
                    2'd3: expected_on = 4'b1000;
                endcase
            expected_code = (rst_n === 1'b1) ? dac_code : 5'b10000;

            compare("ch_on", {1'b0, ch_on}, {1'b0, expected_on});
            compare("ch_off", {1'b0, ch_off}, {1'b0, 4'b1111 ^ expected_on});
            compare("code", code, expected_code);
            compare("code_b", code_b, 5'b11111 ^ expected_code);
            vectors = vectors + 1;
        end

        $display("vectors = %0d", vectors);
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
