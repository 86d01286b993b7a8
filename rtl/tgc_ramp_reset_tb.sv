// The reset test: every input unknown until reset is asserted, then every output bit must be known.
`timescale 1ns/1ps

// +dump=FILE   one sample a line, "phase code ramping pd" (binary, x or z where unknown), closed
//              by "# end N"; phases: before (inputs and clock unknown, or clock running with
//              every other input unknown), assert (1 ns after rst_n falls between edges, the
//              clock low), reset (after each edge in reset, every other input still
//              unknown), release (inputs known, rst_n high), ramp (a profile written,
//              committed, fired and run to its return and into the sleep of rule 8, pd = 1),
//              async (1 ns after rst_n falls between edges in the middle of a ramp). A line
//              "async ok" or "async fail" says whether that last reset cleared code,
//              ramping and pd at once.

module tgc_ramp_reset_tb;
  logic        clk;                       // every input starts unknown
  logic        rst_n, fire, wr_en;
  logic [3:0]  wr_addr;
  logic [15:0] wr_data;
  wire  [9:0]  code;
  wire         ramping, pd;

  tgc_ramp dut (.clk(clk), .rst_n(rst_n), .fire(fire), .wr_en(wr_en), .wr_addr(wr_addr),
                .wr_data(wr_data), .code(code), .ramping(ramping), .pd(pd));

  string  dump_path;
  integer fo, n;

  task automatic sample(input string phase);
    $fdisplay(fo, "%s %b %b %b", phase, code, ramping, pd);
    n = n + 1;
  endtask

  // one clock: rising edge, outputs sampled 1 ns later, falling edge
  task automatic tick(input string phase);
    #25 clk = 1'b1;
    #1 sample(phase);
    #24 clk = 1'b0;
  endtask

  task automatic write(input logic [3:0] addr, input logic [15:0] data);
    wr_en = 1'b1; wr_addr = addr; wr_data = data;
    tick("ramp");
    wr_en = 1'b0; wr_addr = 4'd0; wr_data = 16'd0;
  endtask

  initial begin
    if (!$value$plusargs("dump=%s", dump_path)) $fatal(1, "tgc_ramp_reset_tb: no +dump=FILE");
    fo = $fopen(dump_path, "w");
    if (fo == 0) $fatal(1, "tgc_ramp_reset_tb: cannot write %s", dump_path);
    n = 0;
    #100 sample("before");
    // the clock runs, every other input still unknown
    clk = 1'b0;
    repeat (4) tick("before");
    // reset asserted between edges, with every other input unknown
    #10 rst_n = 1'b0;
    #1 sample("assert");
    #14;
    repeat (4) tick("reset");
    // inputs known, reset released between edges
    fire = 1'b0; wr_en = 1'b0; wr_addr = 4'd0; wr_data = 16'd0;
    #10 rst_n = 1'b1;
    repeat (8) tick("release");
    // a profile: start 10, 20 clocks at 300/256 code a clock, hold 5, a line period of 60
    // clocks with a wake lead of 10 (pd = 1 from the return at t = 26 to t = 50); commit,
    // fire, run; the second fire at t = 41 comes in the sleep
    write(4'd0, 16'd10);
    write(4'd1, 16'd20);
    write(4'd2, 16'd300);
    write(4'd9, 16'd5);
    write(4'd10, 16'd60);
    write(4'd11, 16'd10);
    write(4'd15, 16'd0);
    fire = 1'b1;
    tick("ramp");
    fire = 1'b0;
    repeat (40) tick("ramp");
    // fire again; in the middle of the ramp, reset between edges, the clock low
    fire = 1'b1;
    tick("ramp");
    fire = 1'b0;
    repeat (6) tick("ramp");
    #10 rst_n = 1'b0;
    #1 sample("async");
    if (code === 10'd0 && ramping === 1'b0 && pd === 1'b0) $fdisplay(fo, "async ok");
    else                                                    $fdisplay(fo, "async fail");
    $fdisplay(fo, "# end %0d", n);
    $fclose(fo);
    $finish;
  end
endmodule
