`timescale 1ns/1ps
// puf_seq_tb: self-checking bench of puf_seq and of the cosim program (puf_seq_cosim), each
// around its own behavioural macro (subpuf_model). Prints FAIL lines, then
// "failures = N" and "checks = N".
module puf_seq_tb;
  localparam logic [255:0] PUV =
    256'h3a5c_91e7_0f42_c6d8_5b19_e3a0_7d64_28cf_b0e5_1c9a_f627_438d_96be_0a71_d25f_6c83;
  localparam int PUV_ONES = $countones(PUV);

  localparam logic [2:0] POWER_UP = 3'd1, READ_ALL = 3'd2, COMPLEMENT = 3'd3,
                         UNIFORM = 3'd4, READ_BACK = 3'd5;

  int failures = 0, checks = 0;
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s (t = %0t)", what, $time);
    end
  endtask

  // =====================================================================================
  // Part 1: puf_seq, command by command
  // =====================================================================================
  logic clk = 0, rst_n;          // driven low at 0.5 ns: an X-to-0 edge that the async reset sees
  logic cmd_valid = 0, cmd_rsel = 0, cmd_bit = 0, abort = 0;
  logic [2:0] cmd = 0;
  logic ready, cmd_done, cmd_err, powered, timeout, stale, rd_strobe;
  logic [8:0] ones;
  logic [3:0] rd_row, addr;
  logic [15:0] rd_data, d, q;
  logic pwr_ok, pwr_en, clr, ce, we, rsel;

  puf_seq dut (.clk, .rst_n, .cmd_valid, .cmd, .cmd_rsel, .cmd_bit, .abort, .ready, .cmd_done,
               .cmd_err, .powered, .timeout, .stale, .ones, .rd_strobe, .rd_row, .rd_data,
               .pwr_ok, .q, .pwr_en, .clr, .ce, .we, .addr, .d, .rsel);
  subpuf_model #(.PUV(PUV)) m1 (.clk, .pwr_en, .clr, .ce, .we, .rsel, .addr, .d, .pwr_ok, .q);

  always #10 clk = ~clk;

  // falling-edge count, and the edges at which the POWER_UP signals moved
  int fe = 0;
  int e_clr_rise = -1, e_clr_fall = -1, e_en_rise = -1, e_en_fall = -1, e_ok = -1;
  int n_en_rise = 0, n_ce_rise = 0;
  logic rsel_at_en;
  always @(posedge clr) e_clr_rise = fe;
  always @(negedge clr) e_clr_fall = fe;
  always @(posedge pwr_en) begin e_en_rise = fe; n_en_rise++; rsel_at_en = rsel; end
  always @(negedge pwr_en) e_en_fall = fe;
  always @(posedge clk) if (ce === 1'b1) n_ce_rise++;

  // outputs change only at the falling edge (or at once in reset)
  always @(pwr_en or clr or ce or we or addr or d or rsel or rd_strobe or rd_data or ones)
    if (rst_n === 1'b1 && $time > 0) check(clk === 1'b0, "output moved off the falling edge");

  // R6: never CLR with PWR_EN (also counted by the model)
  always @(pwr_en or clr) check(!(pwr_en === 1'b1 && clr === 1'b1), "CLR with PWR_EN");

  // settle: at least 4 idle rising edges between the PWR_OK sample and the first access
  bit ok_seen = 0, first_acc = 0;
  int idle_rises = 0;
  always @(negedge clk) begin
    fe++;
    if (pwr_en !== 1'b1) begin ok_seen = 0; first_acc = 0; end
    else if (pwr_ok === 1'b1 && !ok_seen) begin ok_seen = 1; idle_rises = 0; e_ok = fe; end
  end
  always @(posedge clk) if (ok_seen) begin
    if (ce === 1'b1) begin
      if (!first_acc) check(idle_rises >= 4, "4 settle cycles before the first access");
      first_acc = 1;
    end else if (!first_acc) idle_rises++;
  end

  // read samples
  int ns = 0;
  logic [3:0]  s_row  [64];
  logic [15:0] s_data [64];
  always @(posedge clk) if (rd_strobe === 1'b1) begin
    if (ns < 64) begin s_row[ns] = rd_row; s_data[ns] = rd_data; end
    ns++;
  end

  int k0, kend;
  task automatic issue(input logic [2:0] c, input logic rs, input logic b);
    @(posedge clk);
    while (ready !== 1'b1) @(posedge clk);
    cmd = c; cmd_rsel = rs; cmd_bit = b; cmd_valid = 1;
    ns = 0;
    @(negedge clk); #1;
    k0 = fe;
    cmd_valid = 0;
  endtask
  task automatic wait_done();
    int guard;
    guard = 0;
    @(posedge clk);
    while (cmd_done !== 1'b1 && guard < 20000) begin @(posedge clk); guard++; end
    kend = fe;
    #1;                                  // let the strobe log take this edge's sample
    check(guard < 20000, "command ends");
  endtask
  task automatic run(input logic [2:0] c, input logic rs, input logic b);
    issue(c, rs, b);
    wait_done();
  endtask

  function automatic logic [15:0] prow(input int r);
    return PUV[16*r +: 16];
  endfunction

  task automatic check_reads(input string what, input bit inverted);
    bit ok;
    ok = (ns == 16);
    for (int i = 0; i < 16 && i < ns; i++)
      ok &= (s_row[i] == i[3:0]) && (s_data[i] == (inverted ? ~prow(i) : prow(i)));
    check(ok, what);
  endtask

  task automatic check_mem(input string what, input int kind);  // 0 PUV, 1 ~PUV, 2 zero, 3 ones
    bit ok;
    ok = 1;
    for (int r = 0; r < 16; r++)
      case (kind)
        0: ok &= (m1.mem[r] == prow(r));
        1: ok &= (m1.mem[r] == ~prow(r));
        2: ok &= (m1.mem[r] == 16'h0000);
        default: ok &= (m1.mem[r] == 16'hffff);
      endcase
    check(ok, what);
  endtask

  task automatic power_up(input logic rs);
    int en0;
    en0 = n_en_rise;
    issue(POWER_UP, rs, 0);
    wait_done();
    check(e_clr_rise - k0 == 4, "POWER_UP: PWR_EN = 0 for 4 cycles before CLR");
    check(e_clr_fall - e_clr_rise == 16, "POWER_UP: CLR for 16 cycles");
    check(e_en_rise - e_clr_fall == 1, "POWER_UP: CLR = 0 for 1 cycle before PWR_EN");
    check(n_en_rise == en0 + 1, "POWER_UP: one PWR_EN rise");
    check(rsel_at_en === rs, "POWER_UP: RSEL set before PWR_EN");
    check(kend - e_ok == 3, "POWER_UP: ends 3 edges after the PWR_OK sample");
    check(powered === 1'b1 && timeout === 1'b0 && stale === 1'b0 && cmd_err === 1'b0,
          "POWER_UP: powered, no time-out");
  endtask

  task automatic reset_pulse();
    @(posedge clk); #2 rst_n = 0;
    #1 check(pwr_en === 1'b0 && clr === 1'b0 && ce === 1'b0 && we === 1'b0,
             "async reset: PWR_EN = CLR = CE = WE = 0 at once");
    repeat (2) @(negedge clk);
    #3 rst_n = 1;
  endtask

  // =====================================================================================
  // Part 2: the cosim program, with the clock stopped through each ramp as in ngspice
  // =====================================================================================
  logic clk2 = 0, rst2;
  bit   run2 = 1, stop_mode = 1;
  logic rsel_req = 1;
  wire  [55:0] dout;
  logic [15:0] q2;
  logic pwr_ok2;
  puf_seq_cosim cos (.din({q2, rsel_req, pwr_ok2, rst2, clk2}), .dout);
  subpuf_model #(.PUV(PUV)) m2 (.clk(clk2), .pwr_en(dout[0]), .clr(dout[1]), .ce(dout[2]),
      .we(dout[3]), .rsel(dout[24]), .addr(dout[7:4]), .d(dout[23:8]), .pwr_ok(pwr_ok2), .q(q2));

  always begin
    #10; if (run2) clk2 = 1;
    #10; clk2 = 0;
  end
  int rise2 = 0, fe2 = 0, resume2 = 0, n_resume = 0;
  int c_en_rise [2], c_done = -1, n_strobe2 = 0, n_en2 = 0;
  int phases [16];
  int n_ph = 0;
  always @(posedge clk2) if (rst2) rise2++;
  always @(negedge clk2) if (rst2) fe2 = rise2;
  always @(posedge dout[0]) begin
    if (n_en2 < 2) c_en_rise[n_en2] = fe2 - resume2;
    n_en2++;
    if (stop_mode) run2 = 0;         // CLK held low until past the slowest ramp
  end
  // resume bookkeeping: the generator only skips rises, so count from the edge counter
  always @(run2) if (run2) begin resume2 = fe2; n_resume++; end
  always @(posedge dout[53]) c_done = fe2 - resume2;
  always @(posedge clk2) if (dout[25] === 1'b1) n_strobe2++;
  always @(dout[28:26]) if (rst2 && n_ph < 16) begin phases[n_ph] = dout[28:26]; n_ph++; end
  always @(dout[1:0]) check(dout[1:0] !== 2'b11, "cosim: CLR with PWR_EN");

  // release the stop: a separate process so that the PWR_EN watcher does not block
  always @(negedge run2) #6000 run2 = 1;

  task automatic cosim_run(input string tag, input bit stopped, input int exp_err,
                           input int exp_rows, input bit exp_tmo);
    int guard;
    bit ph_ok;
    stop_mode = stopped;
    n_en2 = 0; c_done = -1; n_strobe2 = 0; n_ph = 0; resume2 = 0; rise2 = 0; fe2 = 0;
    rst2 = 0;
    @(negedge clk2); #5 rst2 = 1;
    guard = 0;
    while (dout[53] !== 1'b1 && guard < 5000) begin @(posedge clk2 or negedge run2); guard++; end
    #30;
    check(dout[53] === 1'b1, {tag, ": done"});
    check(dout[47:38] == exp_err, $sformatf("%s: errors = %0d (expected %0d)", tag, dout[47:38], exp_err));
    check(dout[52:48] == exp_rows, $sformatf("%s: rows_ok = %0d (expected %0d)", tag, dout[52:48], exp_rows));
    check(dout[54] === exp_tmo, {tag, ": timeout flag"});
    check(dout[28:26] == 3'd7, {tag, ": phase 7"});
    check(dout[2:0] == 3'b000 || (dout[0] && !exp_tmo), {tag, ": idle at the end"});
    if (!exp_tmo) begin
      check(dout[37:29] == PUV_ONES,
            $sformatf("%s: ones = %0d (expected %0d)", tag, dout[37:29], PUV_ONES));
      check(n_strobe2 == 48, $sformatf("%s: 48 strobes (%0d)", tag, n_strobe2));
      ph_ok = (n_ph == 5) && (phases[4] == 7);
      for (int i = 0; i < 4 && i < n_ph; i++) ph_ok &= (phases[i] == i + 1);
      check(ph_ok, {tag, ": phases 1, 2, 3, 4, 7 in order"});
      check(n_en2 == 1, $sformatf("%s: one PWR_EN rise (%0d)", tag, n_en2));
      if (stopped) begin
        check(c_en_rise[0] == 22, $sformatf("%s: PWR_EN rise at falling edge %0d", tag, c_en_rise[0]));
        check(c_done == 72, $sformatf("%s: done %0d edges after the resume", tag, c_done));
      end
    end
  endtask

  // =====================================================================================
  initial begin
    int v0, reads0;
    // ---------------- Part 1 ----------------
    #0.5 rst_n = 0; rst2 = 0;
    #0.5 check(pwr_en === 1'b0 && clr === 1'b0 && ce === 1'b0 && we === 1'b0 && rsel === 1'b0,
             "reset values");
    #44 rst_n = 1;

    reads0 = m1.reads;
    run(READ_ALL, 0, 0);
    check(cmd_err === 1'b1 && m1.reads == reads0 && n_ce_rise == 0, "READ_ALL refused before POWER_UP");

    power_up(1);
    run(READ_ALL, 0, 0);
    check(kend == k0 + 16, "READ_ALL: 16 cycles");
    check_reads("READ_ALL: rows 0..15 in order, power-up values", 0);
    @(negedge clk); #1;
    check(ones == PUV_ONES, $sformatf("READ_ALL: ones = %0d (expected %0d)", ones, PUV_ONES));

    run(COMPLEMENT, 0, 0);
    check(kend == k0 + 32, "COMPLEMENT: 2 cycles a row");
    check_reads("COMPLEMENT: each row read before its write", 0);
    check_mem("COMPLEMENT: array holds the complement", 1);

    run(READ_BACK, 0, 0);
    check(kend == k0 + 16, "READ_BACK: 16 cycles");
    check_reads("READ_BACK: complement read back", 1);
    @(negedge clk); #1;
    check(ones == PUV_ONES, "READ_BACK leaves the count");

    run(UNIFORM, 0, 1);
    check(kend == k0 + 16, "UNIFORM: 16 cycles");
    check_mem("UNIFORM 1: all ones", 3);
    run(READ_ALL, 0, 0);
    @(negedge clk); #1;
    check(ones == 9'd256, $sformatf("READ_ALL after UNIFORM 1: ones = %0d", ones));
    run(UNIFORM, 0, 0);
    check_mem("UNIFORM 0: all zeros", 2);
    run(READ_ALL, 0, 0);
    @(negedge clk); #1;
    check(ones == 9'd0, $sformatf("READ_ALL after UNIFORM 0: ones = %0d", ones));

    // a second power-up clears the array: the power-up values come back
    run(UNIFORM, 0, 1);
    power_up(0);
    check_mem("POWER_UP: clear gives the power-up values back", 0);
    run(READ_ALL, 0, 0);
    @(negedge clk); #1;
    check(ones == PUV_ONES, "READ_ALL after a second POWER_UP");

    // PWR_OK never comes: time-out after 1024 samples, header off
    m1.no_pwr_ok = 1;
    run(POWER_UP, 0, 0);
    check(timeout === 1'b1 && cmd_err === 1'b1 && powered === 1'b0, "time-out flagged");
    // samples at the 1024 edges after the PWR_EN rise; the time-out acts at the next edge
    check(kend - e_en_rise == 1025, $sformatf("time-out after 1024 samples (%0d)", kend - e_en_rise));
    check(pwr_en === 1'b0 && clr === 1'b0 && ce === 1'b0, "time-out: header off");
    reads0 = m1.reads;
    run(READ_ALL, 0, 0);
    check(cmd_err === 1'b1 && m1.reads == reads0, "READ_ALL refused after a time-out");
    m1.no_pwr_ok = 0;

    // stale ramp-done latch: PWR_OK never low while off, the ramp is not started
    m1.stale_ok = 1;
    v0 = n_en_rise;
    run(POWER_UP, 0, 0);
    check(stale === 1'b1 && cmd_err === 1'b1 && n_en_rise == v0 && pwr_en === 1'b0,
          "stale PWR_OK: no ramp");
    m1.stale_ok = 0;

    // abort during the clear and during the ramp
    issue(POWER_UP, 0, 0);
    while (clr !== 1'b1) @(posedge clk);
    abort = 1; @(negedge clk); #1 abort = 0;
    check(pwr_en === 1'b0 && clr === 1'b0 && ce === 1'b0 && cmd_err === 1'b1, "abort mid-clear");
    issue(POWER_UP, 0, 0);
    while (pwr_en !== 1'b1) @(posedge clk);
    repeat (5) @(posedge clk);
    check(pwr_ok === 1'b0, "abort test: still ramping");
    abort = 1; @(negedge clk); #1 abort = 0;
    check(pwr_en === 1'b0 && clr === 1'b0 && ce === 1'b0 && powered === 1'b0, "abort mid-ramp");

    // abort during COMPLEMENT
    power_up(0);
    issue(COMPLEMENT, 0, 0);
    repeat (9) @(posedge clk);
    abort = 1; @(negedge clk); #1 abort = 0;
    check(pwr_en === 1'b0 && clr === 1'b0 && ce === 1'b0 && we === 1'b0 && cmd_err === 1'b1,
          "abort mid-complement");

    // asynchronous reset during COMPLEMENT and during the ramp
    power_up(0);
    issue(COMPLEMENT, 0, 0);
    repeat (7) @(posedge clk);
    reset_pulse();
    power_up(0);
    check_mem("after a reset mid-complement, POWER_UP restores the power-up values", 0);
    issue(POWER_UP, 1, 0);
    while (pwr_en !== 1'b1) @(posedge clk);
    reset_pulse();
    check(powered === 1'b0 && rsel === 1'b0, "reset mid-ramp: not powered");
    check(m1.violations == 0, $sformatf("part 1: macro protocol violations = %0d", m1.violations));

    // ---------------- Part 2 ----------------
    rsel_req = 1;
    cosim_run("cosim, stopped clock", 1, 0, 16, 0);
    m2.stuck_en = 1; m2.stuck_row = 5; m2.stuck_col = 3;
    cosim_run("cosim, one stuck cell", 1, 1, 15, 0);
    m2.stuck_en = 0;
    rsel_req = 0;
    cosim_run("cosim, free clock", 0, 0, 16, 0);
    m2.no_pwr_ok = 1;
    cosim_run("cosim, no PWR_OK", 0, 0, 0, 1);
    check(dout[0] === 1'b0, "cosim, no PWR_OK: header off");
    m2.no_pwr_ok = 0;

    // reset in the middle of the program, then a full run
    stop_mode = 1; rsel_req = 1;
    rst2 = 0; n_en2 = 0; rise2 = 0; fe2 = 0; resume2 = 0;
    @(negedge clk2); #5 rst2 = 1;
    while (dout[28:26] != 3'd3) @(posedge clk2);
    repeat (7) @(posedge clk2);
    #2 rst2 = 0;
    #1 check(dout[3:0] == 4'b0000 && dout[28:26] == 3'd0, "cosim: reset mid-complement gives PWR_EN = CLR = CE = WE = 0");
    cosim_run("cosim, after a reset mid-complement", 1, 0, 16, 0);
    check(m2.violations == 0, $sformatf("part 2: macro protocol violations = %0d", m2.violations));

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

  initial begin
    #20ms;
    $display("FAIL bench time-out");
    $display("failures = %0d", failures + 1);
    $display("checks = %0d", checks);
    $finish;
  end
endmodule
