`timescale 1ns/1ps
// puf_seq_reset_tb: Icarus reset test of puf_seq and puf_seq_cosim. Every output bit must be
// 0 or 1 once reset is asserted, with every other input still unknown and the clock running,
// and after reset is released with known inputs. Prints unknown_after_reset = N (bits X or Z
// summed over all probes), reset_value_errors = N (PWR_EN, CLR, CE, WE not 0 in reset), and
// selftest_errors = N (the bit counter on vectors with a known number of X and Z bits).
module puf_seq_reset_tb;
  logic clk = 0, rst_n;                 // rst_n starts unknown
  logic cmd_valid, cmd_rsel, cmd_bit, abort, pwr_ok;
  logic [2:0]  cmd;
  logic [15:0] q;
  logic ready, cmd_done, cmd_err, powered, timeout, stale, rd_strobe;
  logic [8:0]  ones;
  logic [3:0]  rd_row, addr;
  logic [15:0] rd_data, d;
  logic pwr_en, clr, ce, we, rsel;

  puf_seq dut (.clk, .rst_n, .cmd_valid, .cmd, .cmd_rsel, .cmd_bit, .abort, .ready, .cmd_done,
               .cmd_err, .powered, .timeout, .stale, .ones, .rd_strobe, .rd_row, .rd_data,
               .pwr_ok, .q, .pwr_en, .clr, .ce, .we, .addr, .d, .rsel);

  logic [19:0] din;
  wire  [55:0] dout;
  wire  [23:0] dout_hi;
  wire  [31:0] dout_lo;
  puf_seq_cosim       cos (.din, .dout);
  puf_seq_cosim_spice cos_ng (.din, .dout_hi, .dout_lo);

  wire [65:0] seq_out = {ready, cmd_done, cmd_err, powered, timeout, stale, ones, rd_strobe,
                         rd_row, rd_data, pwr_en, clr, ce, we, addr, d, rsel};

  function automatic int unknown_bits(input logic [127:0] v, input int n);
    int c;
    c = 0;
    for (int i = 0; i < n; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) c++;
    return c;
  endfunction

  int unknown = 0, value_err = 0, self_err = 0, probes = 0;
  task automatic probe(input string at);
    int u;
    u = unknown_bits(seq_out, 66) + unknown_bits(dout, 56) + unknown_bits(dout_hi, 24)
      + unknown_bits(dout_lo, 32);
    if (u != 0) $display("unknown bits at %s: %0d", at, u);
    unknown += u;
    probes++;
  endtask

  always #10 clk = ~clk;
  always @* din = {q, cmd_rsel, pwr_ok, rst_n, clk};

  initial begin
    // the bit counter itself: 3 unknown bits of 8, then none
    if (unknown_bits(128'bx0z1_0x01, 8) != 3) self_err++;
    if (unknown_bits(128'b1010_0101, 8) != 0) self_err++;
    if (unknown_bits({1'bz, 127'd0}, 128) != 1) self_err++;

    // every input unknown; reset asserted at 3 ns with the clock running
    #3 rst_n = 0;
    #1 probe("reset asserted, before any clock edge");
    if ({pwr_en, clr, ce, we} !== 4'b0000 || dout[3:0] !== 4'b0000) value_err++;
    repeat (3) @(negedge clk);
    #1 probe("3 clock cycles in reset, inputs unknown");
    if ({pwr_en, clr, ce, we} !== 4'b0000 || dout[3:0] !== 4'b0000) value_err++;

    // known inputs, release, a few cycles of idle and the start of POWER_UP
    cmd_valid = 0; cmd = 0; cmd_rsel = 0; cmd_bit = 0; abort = 0; pwr_ok = 0; q = 16'h0;
    @(negedge clk) #3 rst_n = 1;
    repeat (3) @(negedge clk);
    #1 probe("3 cycles after release");
    if ({pwr_en, clr, ce, we} !== 4'b0000) value_err++;
    @(posedge clk) begin cmd = 3'd1; cmd_valid = 1; end
    @(negedge clk) #1 cmd_valid = 0;
    repeat (8) @(negedge clk);
    #1 probe("POWER_UP started after release");

    $display("probes = %0d", probes);
    $display("selftest_errors = %0d", self_err);
    $display("reset_value_errors = %0d", value_err);
    $display("unknown_after_reset = %0d", unknown + self_err);
    $finish;
  end
endmodule
