// Power-mode sequencer
module dpram_seq #(
  parameter int WAKE_CYCLES = 1  // CLKA edges from w0 to port A's release, at least 1
) (
  input  logic       CLKA,
  input  logic       CLKB,
  input  logic       SLEEP,
  input  logic       RST_N,
  output logic [1:0] HDR_N,
  output logic       FOOT_EN,
  output logic       ISO_A,
  output logic       ISO_B,
  output logic       WLCLAMP_A,
  output logic       WLCLAMP_B,
  output logic       READY_A,
  output logic       READY_B,
  output logic       ASLEEP,
  output logic       CLKA_PORT,   // port A's clock, held high while port A is isolated
  output logic       CLKB_PORT    // port B's clock, held high while port B is isolated
);
  // gated clocks (seq-06)
  logic rst_clk, state_clk, sync_clk;

  // reset synchroniser, CLKA domain
  // D is RST_N itself (1 whenever the flop is not held reset), which saves a tie cell.
  logic rst_q1, rst_a_n;
  always_ff @(posedge rst_clk or negedge RST_N)
    if (!RST_N) {rst_a_n, rst_q1} <= 2'b00;
    else        {rst_a_n, rst_q1} <= {rst_q1, RST_N};

  // CLKA-domain state, one flop an output function (encoding in seq-00)
  logic rdy_a;   // READY_A
  logic hold_a;  // ISO_A and WLCLAMP_A
  logic off;     // header stage 1 off, footer off (with SLEEP), ASLEEP
  logic wake_a;  // wake flag into the CLKB synchroniser; low clears it (and so holds port B)
  logic bok;     // port B may be ready: gates READY_B, drops it at e0

  // count edges in WAKE
  logic wake_done;
  generate
    if (WAKE_CYCLES > 1) begin : g_cnt
      localparam int CW = $clog2(WAKE_CYCLES);
      logic [CW-1:0] cnt;  // edges counted in WAKE
      assign wake_done = (cnt == CW'(WAKE_CYCLES - 1));
      always_ff @(posedge state_clk or negedge rst_a_n)
        if (!rst_a_n)                 cnt <= '0;
        else if (bok && hold_a)       cnt <= cnt + 1'b1;  // in WAKE
        else                          cnt <= '0;
    end else begin : g_nocnt
      assign wake_done = 1'b1;
    end
  endgenerate

  // next state
  logic rdy_a_d, hold_a_d, off_d, wake_a_d, bok_d;
  assign rdy_a_d  = bok && !SLEEP && (!hold_a || wake_done);            // stay / enter ACTIVE
  assign hold_a_d = !bok || (hold_a && (SLEEP || !wake_done));          // held but in ACTIVE, E0
  assign bok_d    = !SLEEP && (bok || off);                             // ACTIVE, WAKE, w0
  assign wake_a_d = bok || (off && !SLEEP);                             // cleared at e1
  assign off_d    = hold_a && !wake_a && (!off || SLEEP);               // set at e2, cleared at w0

  always_ff @(posedge state_clk or negedge rst_a_n)
    if (!rst_a_n) begin
      // retention state (OFF)
      rdy_a <= 1'b0; hold_a <= 1'b1; off <= 1'b1; wake_a <= 1'b0; bok <= 1'b0;
    end else begin
      rdy_a <= rdy_a_d; hold_a <= hold_a_d; off <= off_d; wake_a <= wake_a_d; bok <= bok_d;
    end

  // CLKB synchroniser
  // Clear it while the wake flag is low. Its clock stops once port B is released, so only the
  // clear takes the release back at e1.
  logic sync_clr_n, sync_q1, rel_b;
  assign sync_clr_n = wake_a && RST_N;
  always_ff @(posedge sync_clk or negedge sync_clr_n)
    if (!sync_clr_n) {rel_b, sync_q1} <= 2'b00;
    else             {rel_b, sync_q1} <= {sync_q1, wake_a};

  // clock enables
  // Each gate holds its clock high while its enable is off. The enables change just after a rising
  // edge of their own clock, except the wake flag into the CLKB gate and RST_N (seq-06).
  logic rst_clk_off, state_clk_off, sync_clk_off;
  assign rst_clk_off   = !RST_N || rst_a_n;
  assign state_clk_off = !rst_a_n || (off && SLEEP) || (rdy_a && !SLEEP);
  assign sync_clk_off  = !(wake_a || sync_q1) || rel_b;

  // outputs
  // Header stage 0 and the footer follow SLEEP's fall without a clock edge while the header is
  // off. Reset holds both off whatever SLEEP is.
  logic hdr0_n, hdr1_n, foot_on, hold_b, rdy_b;
  assign hdr0_n  = off && (SLEEP || !rst_a_n);
  assign foot_on = !hdr0_n;
  assign hdr1_n  = off;
  assign hold_b  = !rel_b;
  assign rdy_b   = rel_b && bok;

  // drive the outputs
`ifdef DPRAM_SEQ_KIT_DRIVERS
  sky130_fd_sc_hd__buf_8 u_hdr1  (.A(hdr1_n),  .X(HDR_N[1]));   // header stage 1 gate, ~500 um pfet
  sky130_fd_sc_hd__buf_4 u_hdr0  (.A(hdr0_n),  .X(HDR_N[0]));   // header stage 0 gate
  sky130_fd_sc_hd__buf_8 u_foot  (.A(foot_on), .X(FOOT_EN));    // 16 footer gates
  sky130_fd_sc_hd__buf_4 u_isoa  (.A(hold_a),  .X(ISO_A));      // port A control logic
  sky130_fd_sc_hd__buf_4 u_isob  (.A(hold_b),  .X(ISO_B));      // port B control logic
  sky130_fd_sc_hd__buf_4 u_clpa  (.A(hold_a),  .X(WLCLAMP_A));  // 16 wordline clamp gates
  sky130_fd_sc_hd__buf_4 u_clpb  (.A(hold_b),  .X(WLCLAMP_B));  // 16 wordline clamp gates
  sky130_fd_sc_hd__buf_2 u_rdya  (.A(rdy_a),   .X(READY_A));    // port A control and SoC
  sky130_fd_sc_hd__buf_2 u_rdyb  (.A(rdy_b),   .X(READY_B));    // port B control and SoC
  sky130_fd_sc_hd__buf_2 u_slp   (.A(off),     .X(ASLEEP));     // SoC
`else
  assign HDR_N     = {hdr1_n, hdr0_n};
  assign FOOT_EN   = foot_on;
  assign ISO_A     = hold_a;
  assign ISO_B     = hold_b;
  assign WLCLAMP_A = hold_a;
  assign WLCLAMP_B = hold_b;
  assign READY_A   = rdy_a;
  assign READY_B   = rdy_b;
  assign ASLEEP    = off;
`endif

  // clock gates, always on
  // The clock takes pin B, whose pfet sits between the enable's and the output. On pin A, next to
  // VDD, it pumped charge from VDD through its overlap while the gate was held (seq-07).
`ifdef DPRAM_SEQ_KIT_DRIVERS
  sky130_fd_sc_hd__or2_1 cg_rst   (.A(rst_clk_off),   .B(CLKA), .X(rst_clk));
  sky130_fd_sc_hd__or2_1 cg_state (.A(state_clk_off), .B(CLKA), .X(state_clk));
  sky130_fd_sc_hd__or2_1 cg_sync  (.A(sync_clk_off),  .B(CLKB), .X(sync_clk));
  sky130_fd_sc_hd__or2_4 cg_porta (.A(hold_a), .B(CLKA), .X(CLKA_PORT));  // port_ctrl A and its wire
  sky130_fd_sc_hd__or2_4 cg_portb (.A(hold_b), .B(CLKB), .X(CLKB_PORT));  // port_ctrl B and its wire
`else
  assign rst_clk   = CLKA | rst_clk_off;
  assign state_clk = CLKA | state_clk_off;
  assign sync_clk  = CLKB | sync_clk_off;
  assign CLKA_PORT = CLKA | hold_a;
  assign CLKB_PORT = CLKB | hold_b;
`endif
endmodule
