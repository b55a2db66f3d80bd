// Register that holds 17 from reset and takes the last bit on every sclk edge.

module ppf_trim (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       cs_n,
    input  logic       rst_n,
    output logic [4:0] code
);

    always_ff @(posedge sclk or negedge rst_n)
        if (!rst_n)
            code <= 5'd17;
        else if (!cs_n)
            code <= {code[3:0], sdi};

endmodule
