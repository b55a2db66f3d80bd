// Self-checking testbench of the pole trim register against a reference model.

`timescale 1ns / 1ps

module ppf_trim_tb;

    localparam real HALF_PERIOD = 50.0;         // 10 MHz sclk
    localparam int  RANDOM_FRAMES = 600;
    localparam int  RESET_CASES = 60;
    localparam int  RELEASE_CASES = 40;

    logic       sclk = 1'b0;
    logic       sdi = 1'b0;
    logic       cs_n = 1'b1;
    logic       rst_n = 1'b1;
    logic [4:0] code;

    integer seed = 7;
    int     failures = 0;
    int     checks = 0;

    ppf_trim dut (.sclk, .sdi, .cs_n, .rst_n, .code);

    // REFERENCE MODEL
    // Every bit clocked in while selected is kept, so the frame length is never limited here.
    bit         frame[$];
    logic [4:0] expected = 5'd17;

    always @(negedge rst_n) begin
        expected = 5'd17;
        frame.delete();
    end

    always @(posedge sclk)
        if (rst_n && !cs_n)
            frame.push_back(sdi);

    always @(posedge cs_n) begin
        if (rst_n && frame.size() == 5)
            expected = {frame[0], frame[1], frame[2], frame[3], frame[4]};
        frame.delete();
    end

    // CHECKS
    task automatic check(input string where);
        checks++;
        if (code !== expected) begin
            failures++;
            $display("mismatch at %0t ns: code %b, expected %b (%s)", $time, code, expected, where);
        end
    endtask

    // The code must never move inside a frame.
    always @(negedge sclk)
        if (rst_n)
            check("inside a frame");

    // DRIVERS
    task automatic select();
        cs_n = 1'b0;
        #(HALF_PERIOD);
    endtask

    task automatic shift_bit(input bit value);
        sdi = value;
        #(HALF_PERIOD) sclk = 1'b1;
        #(HALF_PERIOD) sclk = 1'b0;
    endtask

    task automatic deselect();
        #(HALF_PERIOD) cs_n = 1'b1;
        #(2 * HALF_PERIOD);
        check("after cs_n rose");
    endtask

    task automatic write_bits(input logic [31:0] bits, input int length);
        select();
        for (int index = length - 1; index >= 0; index--)
            shift_bit(bits[index]);
        deselect();
    endtask

    task automatic write_code(input logic [4:0] word);
        write_bits({27'd0, word}, 5);
    endtask

    task automatic pulse_reset();
        #(HALF_PERIOD) rst_n = 1'b0;
        #(HALF_PERIOD);
        check("in reset");
        rst_n = 1'b1;
        #1;
        check("at reset release");
    endtask

    function automatic int random_below(input int limit);
        return ($random(seed) & 32'h7fffffff) % limit;
    endfunction

    function automatic int random_length();
        case (random_below(6))
            0:       return random_below(5);
            1:       return 6 + random_below(27);
            default: return 5;
        endcase
    endfunction

    // SEQUENCE
    // The reset is asserted by an edge, as an event-driven model of the register needs one.
    initial begin
        #(HALF_PERIOD) rst_n = 1'b0;
        #(2 * HALF_PERIOD);
        check("in reset at power-up");

        // first frame directly after release, sclk idle
        rst_n = 1'b1;
        #1 write_code(5'd27);

        for (int value = 0; value < 32; value++)
            write_code(value[4:0]);

        // short and long frames hold the code
        write_code(5'd9);
        write_bits(32'd0, 0);
        write_bits(32'h5, 3);
        write_bits(32'h1e, 4);
        write_bits(32'h3f, 6);
        write_bits(32'h2a5, 10);
        write_bits(32'hffffffff, 32);

        for (int index = 0; index < RANDOM_FRAMES; index++)
            write_bits($random(seed), random_length());

        // reset in mid-frame, then the rest of the frame or a fresh one
        for (int index = 0; index < RESET_CASES; index++) begin
            int leading, trailing;
            leading = 1 + random_below(4);
            trailing = random_below(7);
            write_code($random(seed));
            select();
            for (int bit_index = 0; bit_index < leading; bit_index++)
                shift_bit($random(seed));
            pulse_reset();
            for (int bit_index = 0; bit_index < trailing; bit_index++)
                shift_bit($random(seed));
            deselect();
        end

        // release with sclk idle, then a frame at once
        for (int index = 0; index < RELEASE_CASES; index++) begin
            write_code($random(seed));
            pulse_reset();
            #(random_below(20));
            write_code($random(seed));
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
