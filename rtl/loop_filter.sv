// DTC calibration loop filter

module loop_filter (
  input  logic [2:0] in_vec,
  output logic [7:0] out_vec
);

  logic              rst;
  logic              clk;
  logic              dec;
  logic        [6:0] code;
  logic        [5:0] step;
  logic signed [3:0] vote;
  logic              last;
  logic              primed;

  logic              reversal;
  logic        [5:0] step_next;
  logic              fine;
  logic signed [3:0] vote_sum;
  logic              vote_full;
  logic        [6:0] move;
  logic        [7:0] raised;
  logic        [6:0] code_next;
  logic signed [3:0] vote_next;

  assign {rst, clk, dec} = in_vec;
  assign out_vec = {step == 6'd1, code};

  assign reversal  = primed && (dec != last);
  assign step_next = (reversal && step != 6'd1) ? step >> 1 : step;
  assign fine      = step_next == 6'd1;
  assign vote_sum  = dec ? vote - 4'sd1 : vote + 4'sd1;
  assign vote_full = fine && (vote_sum == 4'sd4 || vote_sum == -4'sd4);
  assign move      = fine ? {6'd0, vote_full} : {1'b0, step_next};
  assign raised    = {1'b0, code} + {1'b0, move};
  assign code_next = dec ? (code < move ? 7'd0 : code - move)
                         : (raised > 8'd127 ? 7'd127 : raised[6:0]);
  assign vote_next = (fine && !vote_full) ? vote_sum : 4'sd0;

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      code   <= 7'd64;
      step   <= 6'd32;
      vote   <= 4'sd0;
      last   <= 1'b0;
      primed <= 1'b0;
    end else begin
      code   <= code_next;
      step   <= step_next;
      vote   <= vote_next;
      last   <= dec;
      primed <= 1'b1;
    end
  end

endmodule
