// Self-checking testbench of the pole trim register against a reference model.

`timescale 1ns / 1ps

module ppf_trim_tb;

    localparam real        HALF_PERIOD = 50.0;  // 10 MHz sclk
    localparam int         RANDOM_FRAMES = 600;
    localparam int         RESET_CASES = 60;
    localparam int         RELEASE_CASES = 40;
    localparam logic [5:0] RESET_WORD = {1'b0, 5'd17};

    logic       sclk = 1'b0;
    logic       sdi = 1'b0;
    logic       cs_n = 1'b1;
    logic       rst_n = 1'b1;
    logic       mode;
    logic [4:0] code;

    integer seed = 7;
    int     failures = 0;
    int     checks = 0;

    ppf_trim dut (.sclk, .sdi, .cs_n, .rst_n, .mode, .code);

    // REFERENCE MODEL
    // Every bit clocked in while selected is kept, so the frame length is never limited here.
    // The word is the mode bit followed by code[4] down to code[0].
    bit         frame[$];
    logic [5:0] expected = RESET_WORD;

    always @(negedge rst_n) begin
        expected = RESET_WORD;
        frame.delete();
    end

    always @(posedge sclk)
        if (rst_n && !cs_n)
            frame.push_back(sdi);

    always @(posedge cs_n) begin
        if (rst_n && frame.size() == 6)
            expected = {frame[0], frame[1], frame[2], frame[3], frame[4], frame[5]};
        frame.delete();
    end

    // CHECKS
    task automatic compare(input logic [5:0] wanted, input string where);
        checks++;
        if ({mode, code} !== wanted) begin
            failures++;
            $display("mismatch at %0t ns: mode %b code %b, expected mode %b code %b (%s)",
                     $time, mode, code, wanted[5], wanted[4:0], where);
        end
    endtask

    task automatic check(input string where);
        compare(expected, where);
    endtask

    // A fixed word is checked on top of the model, so that a fault shared by the model and the
    // register still shows in the sequences below that name their result.
    task automatic check_word(input logic [5:0] word, input string where);
        compare(word, where);
        compare(expected, where);
    endtask

    // The word must never move inside a frame.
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

    task automatic write_word(input logic [5:0] word);
        write_bits({26'd0, word}, 6);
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
            0:       return random_below(6);
            1:       return 7 + random_below(26);
            default: return 6;
        endcase
    endfunction

    // SEQUENCE
    // The reset is asserted by an edge, as an event-driven model of the register needs one.
    initial begin
        #(HALF_PERIOD) rst_n = 1'b0;
        #(2 * HALF_PERIOD);
        check_word(RESET_WORD, "in reset at power-up");

        // first frame directly after release, sclk idle
        rst_n = 1'b1;
        #1 write_word({1'b1, 5'd27});
        check_word({1'b1, 5'd27}, "first frame after release");

        for (int value = 0; value < 64; value++)
            write_word(value[5:0]);

        // mode bit lands and clears with the code unchanged
        write_word({1'b0, 5'd17});
        write_word({1'b1, 5'd17});
        check_word({1'b1, 5'd17}, "mode set");
        write_word({1'b0, 5'd17});
        check_word({1'b0, 5'd17}, "mode cleared");

        // short and long frames hold the mode and the code
        write_word({1'b0, 5'd9});
        write_bits(32'd0, 0);
        write_bits(32'h5, 3);
        write_bits(32'h1e, 4);
        write_bits(32'h1f, 5);
        check_word({1'b0, 5'd9}, "five ones ignored");
        write_bits(32'h56, 7);
        check_word({1'b0, 5'd9}, "seven bits ignored");
        write_bits(32'h7f, 7);
        check_word({1'b0, 5'd9}, "seven ones ignored");
        write_bits(32'h2a5, 10);
        write_bits(32'hffffffff, 32);
        check_word({1'b0, 5'd9}, "long frames ignored");

        write_word({1'b1, 5'd22});
        write_bits(32'd0, 5);
        check_word({1'b1, 5'd22}, "five zeros ignored");
        write_bits(32'd0, 7);
        check_word({1'b1, 5'd22}, "seven zeros ignored");

        for (int index = 0; index < RANDOM_FRAMES; index++)
            write_bits($random(seed), random_length());

        // reset in mid-frame, then the rest of the frame or a fresh one
        for (int index = 0; index < RESET_CASES; index++) begin
            int leading, trailing;
            leading = 1 + random_below(5);
            trailing = random_below(8);
            write_word($random(seed));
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
            write_word($random(seed));
            pulse_reset();
            #(random_below(20));
            write_word($random(seed));
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
