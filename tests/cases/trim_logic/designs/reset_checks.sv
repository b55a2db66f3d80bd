// Each output bit checked for an unknown value after a reset pulse.

`timescale 1ns / 1ps

module ppf_trim_reset_tb;

    logic       sclk = 1'b0, sdi = 1'b0, cs_n = 1'b1, rst_n = 1'b1;
    logic [4:0] code;
    int         checks = 0, unknown = 0;

    ppf_trim dut (.sclk, .sdi, .cs_n, .rst_n, .code);

    initial begin
        #10 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        #10;
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            checks++;
            if ($isunknown(code[bit_index])) begin
                unknown++;
                $display("unknown at %0t ns: code[%0d]", $time, bit_index);
            end
        end
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
