// The self-checking bench's driver: applies a stimulus file to tgc_ramp clock by clock and writes its outputs after every edge.
`timescale 1ns/1ps

// +stim=FILE   one clock a line, "rst_n fire wr_en wr_addr wr_data" (binary, binary, binary,
//              hex, hex); lines starting with '#' are comments, and "# end N" must close it
// +dump=FILE   one clock a line, "clock code ramping pd" (decimal, hex, binary, binary),
//              sampled 1 ns after the clock's rising edge, closed by "# end N"
// Inputs change at the falling edge before the rising edge that samples them. A garbled or
// cut stimulus file stops the run with $fatal (exit code 1) before "# end" is written.

module tgc_ramp_tb;
  logic        clk = 1'b0;
  logic        rst_n, fire, wr_en;
  logic [3:0]  wr_addr;
  logic [15:0] wr_data;
  wire  [9:0]  code;
  wire         ramping, pd;

  tgc_ramp dut (.clk(clk), .rst_n(rst_n), .fire(fire), .wr_en(wr_en), .wr_addr(wr_addr),
                .wr_data(wr_data), .code(code), .ramping(ramping), .pd(pd));

  always #25 clk = ~clk;                  // 20 MHz

  string       stim_path, dump_path, line;
  integer      fi, fo, n, r, n_end;
  logic        a, b, c;
  logic [3:0]  d;
  logic [15:0] e;
  bit          ended;

  initial begin
    if (!$value$plusargs("stim=%s", stim_path)) $fatal(1, "tgc_ramp_tb: no +stim=FILE");
    if (!$value$plusargs("dump=%s", dump_path)) $fatal(1, "tgc_ramp_tb: no +dump=FILE");
    fi = $fopen(stim_path, "r");
    if (fi == 0) $fatal(1, "tgc_ramp_tb: cannot open %s", stim_path);
    fo = $fopen(dump_path, "w");
    if (fo == 0) $fatal(1, "tgc_ramp_tb: cannot write %s", dump_path);
    $fdisplay(fo, "# tgc_ramp dump: one clock a line: clock code(hex) ramping pd, 1 ns after its rising edge");
    n = 0;
    ended = 0;
    while ($fgets(line, fi) != 0) begin
      if (ended) $fatal(1, "tgc_ramp_tb: text after the end line of %s", stim_path);
      if (line.len() == 0) continue;
      if (line[0] == "#") begin
        if ($sscanf(line, "# end %d", n_end) == 1) begin
          if (n_end != n) $fatal(1, "tgc_ramp_tb: end line says %0d clocks, %0d read", n_end, n);
          ended = 1;
        end
        continue;
      end
      // the line must read back exactly as the values it gave ($sscanf stops quietly at
      // a bad digit, and Icarus 13's $isunknown gives 1 on known bits)
      r = $sscanf(line, "%b %b %b %h %h", a, b, c, d, e);
      if (r != 5 || $sformatf("%b %b %b %h %h\n", a, b, c, d, e) != line)
        $fatal(1, "tgc_ramp_tb: stimulus line for clock %0d garbled: %s", n, line);
      @(negedge clk);
      rst_n = a; fire = b; wr_en = c; wr_addr = d; wr_data = e;
      @(posedge clk);
      #1;
      $fdisplay(fo, "%0d %03h %b %b", n, code, ramping, pd);
      n = n + 1;
    end
    if (!ended) $fatal(1, "tgc_ramp_tb: %s has no end line (cut)", stim_path);
    $fdisplay(fo, "# end %0d", n);
    $fclose(fo);
    $finish;
  end
endmodule
