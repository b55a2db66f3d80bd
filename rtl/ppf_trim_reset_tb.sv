// Reset test of the pole trim register: every output bit must be known in and after reset.

`timescale 1ns / 1ps

module ppf_trim_reset_tb;

    localparam real HALF_PERIOD = 50.0;

    logic       sclk = 1'b0;
    logic       sdi = 1'b0;
    logic       cs_n = 1'b1;
    logic       rst_n;                  // unknown until the host drives it
    logic       mode;
    logic [4:0] code;

    int unknown_outputs = 0;
    int checks = 0;

    ppf_trim dut (.sclk, .sdi, .cs_n, .rst_n, .mode, .code);

    task automatic check(input string where);
        checks++;
        for (int index = 0; index < 5; index++)
            if (code[index] !== 1'b0 && code[index] !== 1'b1) begin
                unknown_outputs++;
                $display("unknown at %0t ns: code[%0d] is %b (%s)", $time, index, code[index], where);
            end
        if (mode !== 1'b0 && mode !== 1'b1) begin
            unknown_outputs++;
            $display("unknown at %0t ns: mode is %b (%s)", $time, mode, where);
        end
    endtask

    task automatic shift_bits(input int length);
        for (int index = 0; index < length; index++) begin
            sdi = index[0];
            #(HALF_PERIOD) sclk = 1'b1;
            #(HALF_PERIOD) sclk = 1'b0;
        end
    endtask

    initial begin
        // power-up
        #(HALF_PERIOD) rst_n = 1'b0;
        #1 check("reset asserted at power-up");
        #(2 * HALF_PERIOD) check("in reset at power-up");
        rst_n = 1'b1;
        #1 check("at release");
        #(2 * HALF_PERIOD) check("after release");

        // reset in mid-frame, with sdi unknown
        cs_n = 1'b0;
        #(HALF_PERIOD) shift_bits(3);
        sdi = 1'bx;
        rst_n = 1'b0;
        #1 check("reset asserted in a frame");
        #(HALF_PERIOD) rst_n = 1'b1;
        #1 check("released in a frame");
        #(HALF_PERIOD) cs_n = 1'b1;
        #1 check("frame closed after release");

        // short frame after reset
        #(HALF_PERIOD) rst_n = 1'b0;
        #(HALF_PERIOD) rst_n = 1'b1;
        cs_n = 1'b0;
        #(HALF_PERIOD) shift_bits(2);
        #(HALF_PERIOD) cs_n = 1'b1;
        #1 check("short frame after release");

        // whole frame after reset
        #(HALF_PERIOD) rst_n = 1'b0;
        #(HALF_PERIOD) rst_n = 1'b1;
        cs_n = 1'b0;
        #(HALF_PERIOD) shift_bits(6);
        #(HALF_PERIOD) cs_n = 1'b1;
        #1 check("whole frame after release");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
