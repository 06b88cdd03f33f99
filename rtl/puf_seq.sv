`timescale 1ns/1ps
// puf_seq: test-mode sequencer of the subpuf macro (16 rows x 16 bits).
//
// Commands (cmd, taken at a falling CLK edge while ready = 1 and cmd_valid = 1):
//   POWER_UP    PWR_EN = 0 held 4 cycles, CLR = 1 for 16 cycles with PWR_EN = 0, CLR = 0 for
//               1 cycle, then PWR_EN = 1 (RSEL = cmd_rsel, set when the command is taken).
//               PWR_OK is sampled at each falling edge from the one after the PWR_EN rise
//               (into the flop ok_s: PWR_OK is asynchronous, a ramp-done latch, so the FSM
//               acts on it one edge later); 1024 samples without it end the command with
//               timeout = 1 and PWR_EN = 0 at the edge after the last sample.
//               If PWR_OK was never seen low during the off and clear phases (a stale
//               ramp-done latch) the ramp is not started: stale = 1, PWR_EN stays 0.
//               After PWR_OK, 4 idle cycles before powered = 1 and the next access.
//   READ_ALL    reads rows 0..15, one cycle a row, and counts their ones into ones (0..256).
//   COMPLEMENT  per row: a read, then a write of the complement of the 16 bits read (2 cycles).
//   UNIFORM     writes every row with 16 copies of cmd_bit (one cycle a row).
//   READ_BACK   reads rows 0..15 (no count).
// Reads, writes and UNIFORM are refused (cmd_done with cmd_err) unless powered.
//
// Timing: every output changes at the falling CLK edge, and PWR_OK and Q are sampled there.
// The macro captures CE, WE, ADDR and D at the rising edge, and Q is valid within 8 ns of it,
// so a read is driven at one falling edge and its Q is sampled at the next, while the next
// address is driven. A command taken at falling edge k0 drives its first access at k0; a
// 16-row read or UNIFORM ends (state back to idle) at k0 + 16, COMPLEMENT at k0 + 32, and the
// next command can be taken at the edge after that.
//
// Safety (review R6, R7): reset and abort give PWR_EN = CLR = CE = WE = 0. CLR is only raised
// after PWR_EN has been 0 for 4 cycles and falls one cycle before PWR_EN rises, so CLR and
// PWR_EN are never 1 together. abort is taken at the next falling edge in any state.
//
// Reset: rst_n clears every register at once; its release is taken by one rising-edge flop
// (run), so the first falling edge that can take a command is the one after the first rising
// edge that sees rst_n high.

module puf_seq (
  input  logic        clk,
  input  logic        rst_n,
  // command port
  input  logic        cmd_valid,
  input  logic [2:0]  cmd,
  input  logic        cmd_rsel,    // POWER_UP: ramp setting for RSEL (0 fast, 1 slow)
  input  logic        cmd_bit,     // UNIFORM: the value written to every cell
  input  logic        abort,
  output logic        ready,       // idle: a command is taken at the next falling edge
  output logic        cmd_done,    // one cycle from the falling edge that ends a command
  output logic        cmd_err,     // with cmd_done: refused, timed out, stale or aborted
  output logic        powered,     // PWR_OK seen and settled: accesses allowed
  output logic        timeout,     // the last POWER_UP saw no PWR_OK in 1024 samples
  output logic        stale,       // the last POWER_UP found PWR_OK never low while off
  output logic [8:0]  ones,        // ones of the last READ_ALL (final one cycle after its end)
  output logic        rd_strobe,   // one cycle from each falling edge at which Q is sampled
  output logic [3:0]  rd_row,      // the row of that sample
  output logic [15:0] rd_data,     // the Q sampled
  // macro
  input  logic        pwr_ok,
  input  logic [15:0] q,
  output logic        pwr_en,
  output logic        clr,
  output logic        ce,
  output logic        we,
  output logic [3:0]  addr,
  output logic [15:0] d,
  output logic        rsel
);

  localparam logic [2:0] CMD_POWER_UP   = 3'd1;
  localparam logic [2:0] CMD_READ_ALL   = 3'd2;
  localparam logic [2:0] CMD_COMPLEMENT = 3'd3;
  localparam logic [2:0] CMD_UNIFORM    = 3'd4;
  localparam logic [2:0] CMD_READ_BACK  = 3'd5;

  localparam int OFF_CYCLES    = 4;     // PWR_EN = 0 before CLR
  localparam int CLR_CYCLES    = 16;    // CLR pulse, PWR_EN = 0
  localparam int SETTLE_CYCLES = 4;     // idle cycles after PWR_OK
  localparam int WAIT_SAMPLES  = 1024;  // PWR_OK time-out, in falling-edge samples

  typedef enum logic [3:0] {
    S_IDLE, S_OFF, S_CLR, S_GAP, S_WAIT, S_SETTLE, S_READ, S_CREAD, S_CWRITE, S_UNIFORM
  } state_t;

  state_t      state;
  logic [10:0] cnt;        // phase counter of POWER_UP
  logic        ok_s;       // PWR_OK sampled at the last falling edge
  logic        count_en;   // READ_ALL: the reads are counted
  logic        acc_en;     // rd_data holds a counted row: add its ones at the next edge
  logic        ok_low;     // PWR_OK seen low during the off and clear phases
  logic        run;        // reset released (rising-edge flop)

  function automatic logic [4:0] popcount16(input logic [15:0] v);
    logic [4:0] s;
    s = 5'd0;
    for (int i = 0; i < 16; i++) s = s + {4'd0, v[i]};
    return s;
  endfunction

  // Release of reset, taken at the rising edge; the falling-edge logic acts once it is set.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) run <= 1'b0;
    else        run <= 1'b1;

  assign ready = run && (state == S_IDLE);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= S_IDLE;
      cnt       <= '0;
      ok_s      <= 1'b0;
      count_en  <= 1'b0;
      acc_en    <= 1'b0;
      ok_low    <= 1'b0;
      cmd_done  <= 1'b0;
      cmd_err   <= 1'b0;
      powered   <= 1'b0;
      timeout   <= 1'b0;
      stale     <= 1'b0;
      ones      <= '0;
      rd_strobe <= 1'b0;
      rd_row    <= '0;
      rd_data   <= '0;
      pwr_en    <= 1'b0;
      clr       <= 1'b0;
      ce        <= 1'b0;
      we        <= 1'b0;
      addr      <= '0;
      d         <= '0;
      rsel      <= 1'b0;
    end else if (run) begin
      cmd_done  <= 1'b0;
      cmd_err   <= 1'b0;
      rd_strobe <= 1'b0;
      acc_en    <= 1'b0;
      ok_s      <= pwr_ok;
      // the count adds the row sampled at the previous edge (a full cycle for the adder)
      if (acc_en) ones <= ones + {4'd0, popcount16(rd_data)};

      if (abort) begin
        // back to the safe state: header off, no clear, no access
        if (state != S_IDLE) begin
          cmd_done <= 1'b1;
          cmd_err  <= 1'b1;
        end
        state   <= S_IDLE;
        pwr_en  <= 1'b0;
        clr     <= 1'b0;
        ce      <= 1'b0;
        we      <= 1'b0;
        addr    <= '0;
        d       <= '0;
        powered <= 1'b0;
      end else begin
        case (state)
          S_IDLE: if (cmd_valid) begin
            if (cmd == CMD_POWER_UP) begin
              pwr_en  <= 1'b0;
              clr     <= 1'b0;
              ce      <= 1'b0;
              we      <= 1'b0;
              powered <= 1'b0;
              timeout <= 1'b0;
              stale   <= 1'b0;
              ok_low  <= 1'b0;
              rsel    <= cmd_rsel;
              cnt     <= '0;
              state   <= S_OFF;
            end else if (!powered ||
                         !(cmd == CMD_READ_ALL || cmd == CMD_COMPLEMENT ||
                           cmd == CMD_UNIFORM  || cmd == CMD_READ_BACK)) begin
              cmd_done <= 1'b1;        // refused: not powered, or no such command
              cmd_err  <= 1'b1;
            end else begin
              ce   <= 1'b1;
              addr <= 4'd0;
              case (cmd)
                CMD_READ_ALL: begin
                  we       <= 1'b0;
                  count_en <= 1'b1;
                  ones     <= '0;
                  state    <= S_READ;
                end
                CMD_READ_BACK: begin
                  we       <= 1'b0;
                  count_en <= 1'b0;
                  state    <= S_READ;
                end
                CMD_COMPLEMENT: begin
                  we    <= 1'b0;
                  state <= S_CREAD;
                end
                default: begin          // CMD_UNIFORM
                  we    <= 1'b1;
                  d     <= {16{cmd_bit}};
                  state <= S_UNIFORM;
                end
              endcase
            end
          end

          // ---- POWER_UP ----
          S_OFF: begin                  // PWR_EN = 0, CLR = 0 since the command edge
            if (!ok_s) ok_low <= 1'b1;
            if (cnt == OFF_CYCLES - 1) begin
              clr   <= 1'b1;            // PWR_EN has been 0 for OFF_CYCLES cycles
              cnt   <= '0;
              state <= S_CLR;
            end else cnt <= cnt + 11'd1;
          end
          S_CLR: begin
            if (!ok_s) ok_low <= 1'b1;
            if (cnt == CLR_CYCLES - 1) begin
              clr   <= 1'b0;
              state <= S_GAP;
            end else cnt <= cnt + 11'd1;
          end
          S_GAP: begin                  // one cycle with CLR = 0 and PWR_EN = 0
            if (!ok_low && ok_s) begin
              stale    <= 1'b1;         // ramp-done latch not cleared: do not ramp
              cmd_done <= 1'b1;
              cmd_err  <= 1'b1;
              state    <= S_IDLE;
            end else begin
              pwr_en <= 1'b1;
              cnt    <= '0;
              state  <= S_WAIT;
            end
          end
          S_WAIT: begin                 // cnt = samples taken since the PWR_EN rise
            if (cnt != 0 && ok_s) begin  // the sample of the last edge saw PWR_OK
              cnt   <= '0;
              state <= S_SETTLE;
            end else if (cnt == WAIT_SAMPLES) begin
              timeout  <= 1'b1;
              pwr_en   <= 1'b0;
              cmd_done <= 1'b1;
              cmd_err  <= 1'b1;
              state    <= S_IDLE;
            end else cnt <= cnt + 11'd1;
          end
          S_SETTLE: begin               // entered one edge after the PWR_OK sample
            if (cnt == SETTLE_CYCLES - 3) begin
              powered  <= 1'b1;         // first access at the next edge: 4 idle cycles
              cmd_done <= 1'b1;
              state    <= S_IDLE;
            end else cnt <= cnt + 11'd1;
          end

          // ---- reads: Q of the row driven at the previous edge is sampled here ----
          S_READ: begin
            rd_data   <= q;
            rd_row    <= addr;
            rd_strobe <= 1'b1;
            acc_en    <= count_en;
            if (addr == 4'd15) begin
              ce       <= 1'b0;
              addr     <= 4'd0;
              cmd_done <= 1'b1;
              state    <= S_IDLE;
            end else addr <= addr + 4'd1;
          end

          // ---- COMPLEMENT: read a row, then write back its complement ----
          S_CREAD: begin
            rd_data   <= q;
            rd_row    <= addr;
            rd_strobe <= 1'b1;
            d         <= ~q;
            we        <= 1'b1;            // same row, next cycle
            state     <= S_CWRITE;
          end
          S_CWRITE: begin                 // the write was captured at the last rise
            we <= 1'b0;
            d  <= '0;
            if (addr == 4'd15) begin
              ce       <= 1'b0;
              addr     <= 4'd0;
              cmd_done <= 1'b1;
              state    <= S_IDLE;
            end else begin
              addr  <= addr + 4'd1;
              state <= S_CREAD;
            end
          end

          // ---- UNIFORM ----
          S_UNIFORM: begin
            if (addr == 4'd15) begin
              ce       <= 1'b0;
              we       <= 1'b0;
              d        <= '0;
              addr     <= 4'd0;
              cmd_done <= 1'b1;
              state    <= S_IDLE;
            end else addr <= addr + 4'd1;
          end

          default: state <= S_IDLE;
        endcase
      end
    end
  end

endmodule
