// Register with no reset, so its outputs stay unknown until a frame.

module ppf_trim (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       cs_n,
    input  logic       rst_n,
    output logic [4:0] code
);

    always_ff @(posedge sclk)
        if (!cs_n)
            code <= {code[3:0], sdi};

endmodule
