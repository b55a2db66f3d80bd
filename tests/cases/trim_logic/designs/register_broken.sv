// Register that does not compile.

module ppf_trim (
    input  logic       sclk,
    output logic [4:0] code
);

    always_ff @(posedge sclk)
        code <= code +

endmodule
