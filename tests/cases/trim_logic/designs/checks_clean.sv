// Four checks of the reset code, all met by register.sv.

`timescale 1ns / 1ps

module ppf_trim_tb;

    logic       sclk = 1'b0, sdi = 1'b0, cs_n = 1'b1, rst_n = 1'b1;
    logic [4:0] code;
    int         checks = 0, failures = 0;

    ppf_trim dut (.sclk, .sdi, .cs_n, .rst_n, .code);

    task automatic check(input logic [4:0] expected);
        checks++;
        if (code !== expected) begin
            failures++;
            $display("mismatch at %0t ns: code %b, expected %b", $time, code, expected);
        end
    endtask

    initial begin
        #5 rst_n = 1'b0;
        #5 rst_n = 1'b1;
        repeat (4) #10 check(5'd17);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
