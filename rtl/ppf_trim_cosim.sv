// Pole trim register with its pins gathered into one input and one output vector for d_cosim.

`timescale 1ns / 1ps

module ppf_trim_cosim (
    input  logic [3:0] pins,    // rst_n, cs_n, sdi, sclk from bit 3 down
    output logic [5:0] word     // mode, then code[4] down to code[0]
);

    ppf_trim register (.sclk(pins[0]), .sdi(pins[1]), .cs_n(pins[2]), .rst_n(pins[3]),
                       .mode(word[5]), .code(word[4:0]));

endmodule
