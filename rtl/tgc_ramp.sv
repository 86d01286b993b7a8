// The TGC ramp: on each fire, a start code and four (length, slope) segments run into a 10-bit code.
`timescale 1ns/1ps
`default_nettype none

// Register map (wr_en = 1 at a rising edge of clk writes the staging bank):
//   addr 0           start code, wr_data[9:0]
//   addr 1, 3, 5, 7  length of segment 0..3 in clocks, wr_data[11:0] (0: segment skipped)
//   addr 2, 4, 6, 8  slope of segment 0..3 in 1/256 code a clock, wr_data[11:0] (unsigned)
//   addr 9           hold after the last segment in clocks, wr_data[15:0]
//   addr 10          line period P in clocks, wr_data[15:0] (0: power-down off, pd never set)
//   addr 11          wake lead W in clocks, wr_data[15:0]
//   addr 12 to 14    reserved: writes ignored
//   addr 15          commit: arms the copy staging -> active (data ignored)
//
// CLOCK BY CLOCK
// Every input is sampled at the rising edge of clk; "edge n" is the rising edge at which
// the inputs of clock n are sampled, and the outputs of clock n are those just after it.
// 1. Reset. rst_n = 0 clears at once (asynchronously) both banks, the armed flag, the ramp
//    and pd: code = 0, ramping = 0, pd = 0. rst_n passes through two flip-flops, so the
//    logic leaves reset two edges after rst_n rises: if rst_n is 1 at edges r and r+1 (0
//    before), edges r and r+1 still act as reset, and edge r+2 is the first whose inputs
//    count.
// 2. Writes. wr_en = 1 at edge n with wr_addr 0 to 11 writes the staging bank; the new value
//    is there after edge n. wr_addr 15 (commit) sets the armed flag after edge n. wr_addr
//    12 to 14 does nothing. Bits of wr_data above a register's width are ignored.
// 3. Copy. At edge n the staging bank, as it was before edge n, is copied into the active
//    bank if the armed flag was set before edge n and either fire = 1 at edge n or ramping
//    was 0 before edge n; the copy clears the armed flag, unless a commit at edge n sets it
//    again. So a commit while idle takes effect at the next edge, a commit during a ramp at
//    the next fire, and a commit on the same edge as a fire waits for the following fire.
// 4. Fire. fire = 1 at edge n (re)starts the ramp, also during a ramp or a hold: after
//    edge n, ramping = 1 and the accumulator holds the start code (8 fractional bits 0) of
//    the profile that the fire runs: the staging bank if it is copied at edge n, else the
//    active bank.
// 5. Ramp. With L0..L3 the segment lengths, S0..S3 the slopes, H the hold, of the active
//    bank, and t the count of edges since the fire (the fire's edge is t = 0): at the edge
//    with t in (L0+..+L(k-1), L0+..+Lk] the accumulator adds Sk, saturating at 1023 + 255/256
//    (no wrap); at the edges with t in (T, T+H], T = L0+L1+L2+L3, it holds; at the edge with
//    t = T+H+1 ramping falls to 0 and the accumulator returns to the active start code.
//    A segment of length 0 takes no clock. ramping is 1 on T+H+1 clocks, from the fire's.
// 6. Idle. With ramping = 0, code is the active bank's start code.
// 7. code is the accumulator's integer part b with its upper five bits in Gray code:
//    code[9:5] = b[9:5] ^ (b[9:5] >> 1), code[4:0] = b[4:0]. A segment's clock adds less
//    than 16 codes, so it changes at most one of code[9:5] (a fire or a return may change
//    several). code comes straight from flip-flops (no logic after them), loaded with the
//    encoded value the accumulator takes at the same edge.
// 8. Power-down. pd = 1 turns the analog blocks off. With P and W the line period and the
//    wake lead of the active bank as it was before edge n, and s the count of edges since
//    the last fire, at edge n (the fire's edge is s = 0; s saturates at 65535, so at the
//    return s < P - W just when T+H+1 < P - W): after an edge n without fire at which
//    ramping falls (rule 5, t = T+H+1), pd = 1 if P is not 0 and s < P - W, else pd = 0;
//    after an edge with fire = 1, pd = 0; after any other edge, pd = 0 if P = 0 or
//    s >= P - W, else pd keeps its value. P - W is a signed difference, so W >= P never
//    sets pd. Thus pd stays 0 from reset until the first fire's return; it rises at a return
//    that leaves at least one clock to sleep and falls after the edge with s = P - W, W
//    clocks before the next fire is due (s = P); if that fire comes late, pd stays 0 until
//    it comes; a fire while pd = 1 runs at once (its line meets a waking channel). A commit
//    while pd = 1 is copied at the next edge (rule 3); if the new P is 0 or the new P - W
//    is at most s, pd falls after the edge that follows the copy. pd comes straight from a
//    flip-flop.

module tgc_ramp (
  input  wire        clk,
  input  wire        rst_n,
  input  wire        fire,
  input  wire        wr_en,
  input  wire [3:0]  wr_addr,
  input  wire [15:0] wr_data,
  output wire [9:0]  code,
  output logic       ramping,
  output wire        pd
);

  // RESET SYNCHRONISER: asynchronous assert, release two edges after rst_n rises
  logic [1:0] rsync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rsync <= 2'b00;
    else        rsync <= {rsync[0], 1'b1};
  wire rst_i_n = rsync[1];

  // PROFILE BANKS
  logic [9:0]        start_s, start_a;
  logic [3:0][11:0]  len_s,   len_a;
  logic [3:0][11:0]  slope_s, slope_a;
  logic [15:0]       hold_s,  hold_a;
  logic [15:0]       period_s, period_a;
  logic [15:0]       wake_s,  wake_a;
  logic              armed;

  wire commit = wr_en && (wr_addr == 4'd15);
  wire copy   = armed && (fire || !ramping);

  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      start_s <= '0; len_s <= '0; slope_s <= '0; hold_s <= '0; period_s <= '0; wake_s <= '0;
    end else if (wr_en) begin
      case (wr_addr)
        4'd0: start_s    <= wr_data[9:0];
        4'd1: len_s[0]   <= wr_data[11:0];
        4'd2: slope_s[0] <= wr_data[11:0];
        4'd3: len_s[1]   <= wr_data[11:0];
        4'd4: slope_s[1] <= wr_data[11:0];
        4'd5: len_s[2]   <= wr_data[11:0];
        4'd6: slope_s[2] <= wr_data[11:0];
        4'd7: len_s[3]   <= wr_data[11:0];
        4'd8: slope_s[3] <= wr_data[11:0];
        4'd9: hold_s     <= wr_data;
        4'd10: period_s  <= wr_data;
        4'd11: wake_s    <= wr_data;
        default: ;
      endcase
    end

  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      start_a <= '0; len_a <= '0; slope_a <= '0; hold_a <= '0; period_a <= '0; wake_a <= '0;
      armed <= 1'b0;
    end else begin
      if (copy) begin
        start_a <= start_s; len_a <= len_s; slope_a <= slope_s; hold_a <= hold_s;
        period_a <= period_s; wake_a <= wake_s;
      end
      armed <= commit || (armed && !copy);
    end

  // THE PROFILE A FIRE RUNS
  wire [9:0]       f_start = copy ? start_s : start_a;
  wire [3:0][11:0] f_len   = copy ? len_s   : len_a;
  wire [15:0]      f_hold  = copy ? hold_s  : hold_a;

  // RAMP: phase (segment 0..3, hold, last clock) and the clocks left in it
  localparam logic [2:0] HOLD = 3'd4, LAST = 3'd5;
  logic [2:0]  ph;
  logic [15:0] cnt;
  logic [17:0] acc;                       // code with 8 fractional bits

  // the first phase from segment `from` on whose length is not 0: {phase, its clocks}
  function automatic logic [18:0] enter(input logic [3:0][11:0] len, input logic [15:0] hold,
                                        input logic [2:0] from);
    if      (from <= 3'd0 && len[0] != 12'd0) enter = {3'd0, 4'd0, len[0]};
    else if (from <= 3'd1 && len[1] != 12'd0) enter = {3'd1, 4'd0, len[1]};
    else if (from <= 3'd2 && len[2] != 12'd0) enter = {3'd2, 4'd0, len[2]};
    else if (from <= 3'd3 && len[3] != 12'd0) enter = {3'd3, 4'd0, len[3]};
    else if (hold != 16'd0)                    enter = {HOLD, hold};
    else                                       enter = {LAST, 16'd0};
  endfunction

  wire [18:0] sum = {1'b0, acc} + {7'd0, slope_a[ph[1:0]]};
  wire [17:0] acc_sat = sum[18] ? 18'h3ffff : sum[17:0];

  // the accumulator's next value
  logic [17:0] acc_d;
  always_comb begin
    acc_d = acc;
    if (fire)
      acc_d = {f_start, 8'd0};
    else if (ramping)
      case (ph)
        3'd0, 3'd1, 3'd2, 3'd3: acc_d = acc_sat;
        HOLD: ;
        default: acc_d = {start_a, 8'd0};
      endcase
    else if (copy)
      acc_d = {start_s, 8'd0};
  end

  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      ramping <= 1'b0; ph <= LAST; cnt <= '0;
    end else if (fire) begin
      ramping <= 1'b1;
      {ph, cnt} <= enter(f_len, f_hold, 3'd0);
    end else if (ramping) begin
      case (ph)
        3'd0, 3'd1, 3'd2, 3'd3:
          if (cnt == 16'd1) {ph, cnt} <= enter(len_a, hold_a, ph + 3'd1);
          else              cnt <= cnt - 16'd1;
        HOLD:
          if (cnt == 16'd1) ph <= LAST;
          else              cnt <= cnt - 16'd1;
        default:
          ramping <= 1'b0;
      endcase
    end

  // CODE PORT (rule 7): the coarse field b[9:5] in Gray code, so that a segment's clock
  // changes one coarse bit at most; the fine field b[4:0] binary; registered, no logic after
  function automatic logic [9:0] port_code(input logic [9:0] b);
    port_code = {b[9:5] ^ (b[9:5] >> 1), b[4:0]};
  endfunction

  logic [9:0] code_q;
  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      acc <= '0; code_q <= '0;
    end else begin
      acc <= acc_d;
      code_q <= port_code(acc_d[17:8]);
    end

  assign code = code_q;

  // POWER-DOWN (rule 8): s, the edges since the last fire (saturating), against P - W of
  // the active bank; pd set at the return with time to sleep, cleared by a fire or at P - W
  logic [15:0] since;
  wire [15:0] since_d = fire ? 16'd0 : since + {15'd0, since != 16'hffff};
  wire        due     = {1'b0, since_d} + {1'b0, wake_a} >= {1'b0, period_a};  // s >= P - W
  wire        ret     = ramping && !fire && ph >= LAST;                        // ramping falls

  logic pd_q;
  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      since <= '0; pd_q <= 1'b0;
    end else begin
      since <= since_d;
      pd_q  <= !fire && (ret || pd_q) && !due;
    end

  assign pd = pd_q;

endmodule

`default_nettype wire
