// Testbench that checks nothing and prints no summary.

`timescale 1ns / 1ps

module ppf_trim_tb;

    logic       sclk = 1'b0, sdi = 1'b0, cs_n = 1'b1, rst_n = 1'b1;
    logic [4:0] code;

    ppf_trim dut (.sclk, .sdi, .cs_n, .rst_n, .code);

    initial begin
        #5 rst_n = 1'b0;
        #5 rst_n = 1'b1;
        #10 $finish(0);
    end

endmodule
