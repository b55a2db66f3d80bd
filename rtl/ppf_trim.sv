// Pole trim register of the polyphase filter, written through a three-wire serial port.
module ppf_trim (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       cs_n,
    input  logic       rst_n,
    output logic       mode,  // high-rejection mode of ppf_bias
    output logic [4:0] code   // code[i] drives trim<i> of ppf_bias
);

  localparam logic [4:0] RESET_CODE = 5'd17;  // untrimmed poles
  localparam logic       RESET_MODE = 1'b0;   // default mode
  localparam logic [2:0] FRAME_BITS = 3'd6;
  localparam logic [2:0] COUNT_FULL = 3'd7;

  logic [5:0] shift;
  logic [2:0] count;        // bits of the frame so far, held at 7 once past it
  logic       frame_start;  // no bit shifted yet in this frame

  // FRAME START
  // There is no free-running clock, so reset and cs_n act asynchronously. A two-flop reset
  // release clocked by sclk would swallow the first two bits of the first frame.
  // frame_start is held set while cs_n is high or reset is asserted, so a frame counts its
  // bits from the later of cs_n falling and the reset release.
  wire start_set = cs_n | ~rst_n;

  always_ff @(posedge sclk or posedge start_set)
    if (start_set) frame_start <= 1'b1;
    else           frame_start <= 1'b0;

  // SHIFT REGISTER
  // sdi is sampled on the rising edge of sclk, the mode bit first, then code[4] down to code[0].
  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n) begin
      shift <= '0;
      count <= '0;
    end else begin
      shift <= {shift[4:0], sdi};
      if (frame_start)              count <= 3'd1;
      else if (count != COUNT_FULL) count <= count + 3'd1;
    end

  // MODE AND CODE REGISTER
  // The word is taken when cs_n rises only if the frame shifted exactly six bits. A shorter
  // or longer frame is ignored and the mode and code hold. count and shift are settled by
  // then, because sclk stays idle while cs_n is high.
  always_ff @(posedge cs_n or negedge rst_n)
    if (!rst_n) begin
      mode <= RESET_MODE;
      code <= RESET_CODE;
    end else if (count == FRAME_BITS) begin
      {mode, code} <= shift;
    end

endmodule
