`timescale 1ns/1ps
// puf_seq_cosim: puf_seq with a fixed program, for ngspice d_cosim
//
// Port map (one input and one output vector):
//   din  [0] CLK  [1] RST_N  [2] PWR_OK  [3] RSEL request  [19:4] Q[15:0]
//   dout [0] PWR_EN  [1] CLR  [2] CE  [3] WE  [7:4] ADDR  [23:8] D  [24] RSEL
//        [25] strobe  [28:26] phase  [37:29] ones  [47:38] errors  [52:48] rows_ok
//        [53] done  [54] timeout seen  [55] 0
// Phases: 0 reset, 1 POWER_UP, 2 READ_ALL, 3 COMPLEMENT, 4 READ_BACK, 7 done.
//
// Schedule in falling edges, for a bench that stops CLK through the ramp. From reset, cycle 1
// is the first rising edge with RST_N high; CLR is high at falling edges 5 to 21 and PWR_EN
// rises at 22. After the clock resumes (cycle 1 = first rising edge, PWR_OK high by then),
// READ_ALL drives rows at edges 5 to 20 and samples them at 6 to 21, COMPLEMENT reads row r at
// 22 + 2r (sampled at 23 + 2r) and writes it at 23 + 2r, READ_BACK samples at 56 to 71, and
// done rises at 72.
//
// errors counts the bits of each COMPLEMENT re-read that differ from the first read-out, and
// the bits of READ_BACK that differ from the complement written; a row missing from an earlier
// read counts 16. It saturates at 1023. A time-out or a stale PWR_OK ends the program at once.

module puf_seq_cosim (
  input  [19:0] din,
  output [55:0] dout
);

  localparam logic [2:0] CMD_POWER_UP   = 3'd1;
  localparam logic [2:0] CMD_READ_ALL   = 3'd2;
  localparam logic [2:0] CMD_COMPLEMENT = 3'd3;
  localparam logic [2:0] CMD_READ_BACK  = 3'd5;

  wire        clk     = din[0];
  wire        rst_n   = din[1];
  wire        pwr_ok  = din[2];
  wire        rsel_in = din[3];
  wire [15:0] q       = din[19:4];

  logic        ready, cmd_done, cmd_err, powered, timeout, stale, rd_strobe;
  logic [8:0]  seq_ones;
  logic [3:0]  rd_row;
  logic [15:0] rd_data;
  logic        pwr_en, clr, ce, we, rsel;
  logic [3:0]  addr;
  logic [15:0] d;

  logic [2:0]  phase;
  logic        cmd_valid;
  logic [2:0]  cmd;
  logic [2:0]  next_phase;
  logic        fault;

  puf_seq u_seq (
    .clk, .rst_n,
    .cmd_valid, .cmd, .cmd_rsel(rsel_in), .cmd_bit(1'b0), .abort(1'b0),
    .ready, .cmd_done, .cmd_err, .powered, .timeout, .stale,
    .ones(seq_ones), .rd_strobe, .rd_row, .rd_data,
    .pwr_ok, .q, .pwr_en, .clr, .ce, .we, .addr, .d, .rsel
  );

  // ---- the program: the next command is issued at the first falling edge with ready ----
  assign fault      = timeout | stale;
  assign next_phase = (fault || phase == 3'd4) ? 3'd7 : phase + 3'd1;
  always_comb begin
    case (next_phase)
      3'd1:       cmd = CMD_POWER_UP;
      3'd2:       cmd = CMD_READ_ALL;
      3'd3:       cmd = CMD_COMPLEMENT;
      3'd4:       cmd = CMD_READ_BACK;
      default:    cmd = 3'd0;
    endcase
  end
  wire issue = ready && (phase != 3'd7);
  assign cmd_valid = issue && (next_phase != 3'd7);

  // ---- checking of the read-outs ----
  logic [15:0] first [16];       // first read-out
  logic [15:0] comp  [16];       // complement written in COMPLEMENT
  logic [15:0] first_ok, comp_ok;
  logic [9:0]  errors;
  logic [4:0]  rows_ok;
  logic [8:0]  ones_first;
  logic        timeout_seen;

  function automatic logic [4:0] popcount16(input logic [15:0] v);
    logic [4:0] s;
    s = 5'd0;
    for (int i = 0; i < 16; i++) s = s + {4'd0, v[i]};
    return s;
  endfunction

  function automatic logic [9:0] sat_add(input logic [9:0] a, input logic [4:0] b);
    logic [10:0] s;
    s = {1'b0, a} + {6'd0, b};
    return s[10] ? 10'd1023 : s[9:0];
  endfunction

  // bits of the sampled row that differ from what was expected (16 if nothing is expected)
  logic [4:0] bad;
  always_comb begin
    case (phase)
      3'd3:       bad = first_ok[rd_row] ? popcount16(rd_data ^ first[rd_row]) : 5'd16;
      3'd4:       bad = comp_ok[rd_row]  ? popcount16(rd_data ^ comp[rd_row])  : 5'd16;
      default:    bad = 5'd0;
    endcase
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= 3'd0;
      errors       <= '0;
      rows_ok      <= '0;
      ones_first   <= '0;
      timeout_seen <= 1'b0;
      first_ok     <= '0;
      comp_ok      <= '0;
    end else begin
      if (issue) phase <= next_phase;
      if (fault) timeout_seen <= 1'b1;
      if (phase <= 3'd4) ones_first <= seq_ones;
      // rd_strobe is high for the cycle after a sample; phase is still the reading command's
      if (rd_strobe) begin
        errors <= sat_add(errors, bad);
        case (phase)
          3'd2: begin
            first[rd_row]    <= rd_data;
            first_ok[rd_row] <= 1'b1;
          end
          3'd3: begin
            comp[rd_row]    <= ~rd_data;
            comp_ok[rd_row] <= 1'b1;
          end
          3'd4: if (comp_ok[rd_row] && rd_data == comp[rd_row]) rows_ok <= rows_ok + 5'd1;
          default: ;
        endcase
      end
    end
  end

  assign dout[0]     = pwr_en;
  assign dout[1]     = clr;
  assign dout[2]     = ce;
  assign dout[3]     = we;
  assign dout[7:4]   = addr;
  assign dout[23:8]  = d;
  assign dout[24]    = rsel;
  assign dout[25]    = rd_strobe;
  assign dout[28:26] = phase;
  assign dout[37:29] = ones_first;
  assign dout[47:38] = errors;
  assign dout[52:48] = rows_ok;
  assign dout[53]    = (phase == 3'd7);
  assign dout[54]    = timeout_seen;
  assign dout[55]    = 1'b0;

endmodule

// puf_seq_cosim_spice: the top that d_cosim loads (make cosim builds it with -s).
// ngspice 45's Icarus shim keeps each port's value in one 32-bit VPI word, and a port wider
// than 32 bits stops the simulation (it hangs at the first output change), so dout leaves in
// two ports. The shim numbers bits port by port in declaration order, most significant bit
// first, so the d_cosim instance lists its nodes exactly as for one vector:
//   inputs  [din19 ... din0]            = [q15 ... q0 rsel pwr_ok rst_n clk]
//   outputs [dout55 ... dout32 dout31 ... dout0]
module puf_seq_cosim_spice (
  input  [19:0] din,
  output [23:0] dout_hi,    // dout[55:32]
  output [31:0] dout_lo     // dout[31:0]
);
  wire [55:0] dout;
  puf_seq_cosim u_cosim (.din, .dout);
  assign dout_hi = dout[55:32];
  assign dout_lo = dout[31:0];
endmodule
