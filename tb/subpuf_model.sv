`timescale 1ns/1ps
// subpuf_model: behavioural model of the subpuf macro's logic interface, for the puf_seq bench.
//   - 16 x 16 cells; fixed power-up values PUV (row r = PUV[16r +: 16]).
//   - PWR_EN = 0: header off, PWR_OK = 0 at once. CLR held while PWR_EN = 0 for CLR_MIN_NS or
//     more drains the cells; without it the cells keep their data (remanence) through the
//     next power-up. PWR_EN = 1: PWR_OK rises T_FAST_NS or T_SLOW_NS later (RSEL), and the
//     drained cells then take their power-up values.
//   - CLK rise with PWR_OK (the macro gates its clock) and CE: WE = 1 writes D to row ADDR;
//     WE = 0 reads: Q is unknown from 1 ns after the rise until T_ACC_NS, then holds the row.
//   - Counts protocol violations: CLR with PWR_EN, an access without PWR_OK, unknown inputs.
// Test knobs: no_pwr_ok (never ramps), stale_ok (PWR_OK stuck at 1), clr_dead (CLR has no
// effect), stuck_en with stuck_row/stuck_col (that cell keeps its power-up value on writes).
module subpuf_model #(
  parameter logic [255:0] PUV        = 256'h0,
  parameter real          T_FAST_NS  = 1800.0,
  parameter real          T_SLOW_NS  = 5000.0,
  parameter real          T_ACC_NS   = 7.0,
  parameter real          CLR_MIN_NS = 250.0
) (
  input  logic        clk,
  input  logic        pwr_en,
  input  logic        clr,
  input  logic        ce,
  input  logic        we,
  input  logic        rsel,
  input  logic [3:0]  addr,
  input  logic [15:0] d,
  output logic        pwr_ok,
  output logic [15:0] q
);
  logic [15:0] mem [16];
  bit   no_pwr_ok = 0, stale_ok = 0, clr_dead = 0, stuck_en = 0;
  int   stuck_row = 0, stuck_col = 0;
  int   violations = 0;
  int   reads = 0, writes = 0;
  bit   drained = 1;            // never powered: the first ramp gives the power-up values
  int   ramp_id = 0;
  realtime clr_since;
  logic ok_i = 0;

  assign pwr_ok = stale_ok ? 1'b1 : ok_i;

  initial begin
    q = 'x;
    for (int r = 0; r < 16; r++) mem[r] = PUV[16*r +: 16];
  end

  function automatic logic [15:0] puv_row(input int r);
    return PUV[16*r +: 16];
  endfunction

  // R6: CLR and PWR_EN never together
  always @(pwr_en or clr)
    if (pwr_en === 1'b1 && clr === 1'b1) begin
      violations++;
      $display("MODEL: CLR with PWR_EN at %0t", $time);
    end

  // clear: CLR held long enough while the header is off drains every cell
  always @(posedge clr) clr_since = $realtime;
  always @(negedge clr)
    if (!clr_dead && pwr_en === 1'b0 && ($realtime - clr_since) >= CLR_MIN_NS) drained = 1;

  // header ramp and ramp-done latch
  always @(pwr_en) begin
    ramp_id++;
    if (pwr_en !== 1'b1) ok_i = 1'b0;
    else if (!no_pwr_ok) fork ramp(ramp_id, (rsel === 1'b1) ? T_SLOW_NS : T_FAST_NS); join_none
  end

  task automatic ramp(input int id, input real t);
    #(t);
    if (id == ramp_id && pwr_en === 1'b1) begin
      if (drained) for (int r = 0; r < 16; r++) mem[r] = PUV[16*r +: 16];
      drained = 0;
      ok_i = 1'b1;
    end
  endtask

  task automatic read_out(input logic [15:0] v);
    #1.0 q = 'x;
    #(T_ACC_NS - 1.0) q = v;
  endtask

  logic [15:0] wv, pr;

  always @(posedge clk) begin
    if (ce !== 1'b0 && ce !== 1'b1) begin
      violations++;
      $display("MODEL: CE unknown at %0t", $time);
    end else if (ce) begin
      if (!pwr_ok) begin
        violations++;
        $display("MODEL: access without PWR_OK at %0t", $time);
      end else if ((^{we, addr}) === 1'bx || (we && (^d) === 1'bx)) begin
        violations++;
        $display("MODEL: unknown WE/ADDR/D at %0t", $time);
      end else if (we) begin
        wv = d;
        pr = puv_row(stuck_row);
        if (stuck_en && addr == stuck_row[3:0]) wv[stuck_col] = pr[stuck_col];
        mem[addr] = wv;
        writes++;
      end else begin
        reads++;
        fork read_out(mem[addr]); join_none
      end
    end
  end
endmodule
