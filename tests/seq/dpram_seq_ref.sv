// dpram_seq reference model
`timescale 1ns/1ps
module dpram_seq_ref #(
  parameter int  WAKE_CYCLES = 1,
  parameter real GUARD = 0.2          // ns: CLKB edges this close after the flag are ambiguous
) (
  input  logic CLKA, CLKB, SLEEP, RST_N,
  output logic [1:0] HDR_N,
  output logic FOOT_EN, ISO_A, WLCLAMP_A, READY_A, ASLEEP,
  output logic iso_b_early, iso_b_late,       // ISO_B = WLCLAMP_B, earliest and latest release
  output logic ready_b_early, ready_b_late,
  output logic in_wake,                       // after w0, port A not yet released
  output real  t_w0                           // time of the last w0 edge
);
  localparam int ACTIVE = 0, E0 = 1, E1 = 2, OFF = 3, WAKE = 4;
  int  mode;
  int  rst_edges;      // CLKA edges seen since RST_N rose; released at 2
  int  wait_edges;     // CLKA edges since w0
  bit  flag;           // wake flag into the CLKB synchroniser
  bit  a_held;         // in E0 entered from WAKE: port A was never released, stays isolated
  real t_flag;
  int  b_edges_early, b_edges_late;

  wire released = (rst_edges >= 2);

  initial begin
    mode = OFF; rst_edges = 0; wait_edges = 0; flag = 0; a_held = 0; t_flag = 0; t_w0 = -1;
    b_edges_early = 0; b_edges_late = 0;
  end

  // Asynchronous reset into retention, whatever SLEEP is.
  always @(negedge RST_N) begin
    mode = OFF; rst_edges = 0; flag = 0; b_edges_early = 0; b_edges_late = 0;
  end

  task automatic set_flag(bit v);
    if (v && !flag) begin t_flag = $realtime; b_edges_early = 0; b_edges_late = 0; end
    if (!v) begin b_edges_early = 0; b_edges_late = 0; end
    flag = v;
  endtask

  always @(posedge CLKA) if (RST_N === 1'b1) begin
    if (!released) rst_edges++;
    else begin
      case (mode)
        ACTIVE: if (SLEEP) begin mode = E0; a_held = 0; end
        E0:     begin mode = E1; set_flag(0); end
        E1:     mode = OFF;
        OFF:    if (!SLEEP) begin mode = WAKE; wait_edges = 0; t_w0 = $realtime; set_flag(1); end
        WAKE:   if (SLEEP) begin mode = E0; a_held = 1; end
                else begin
                  wait_edges++;
                  if (wait_edges >= WAKE_CYCLES) mode = ACTIVE;
                end
      endcase
    end
  end

  always @(posedge CLKB) if (flag && RST_N === 1'b1 && $realtime > t_flag) begin
    b_edges_early++;
    if ($realtime > t_flag + GUARD) b_edges_late++;
  end

  wire b_ok = (mode == ACTIVE) || (mode == WAKE);
  wire rel_early = flag && b_edges_early >= 2;
  wire rel_late  = flag && b_edges_late >= 2;

  always_comb begin
    READY_A   = (mode == ACTIVE);
    ISO_A     = (mode == E1) || (mode == OFF) || (mode == WAKE) || (mode == E0 && a_held);
    WLCLAMP_A = ISO_A;
    ASLEEP    = (mode == OFF);
    HDR_N[1]  = (mode == OFF);
    HDR_N[0]  = (mode == OFF) && !(SLEEP === 1'b0 && released);
    FOOT_EN   = !HDR_N[0];
    iso_b_early   = !rel_early;
    iso_b_late    = !rel_late;
    ready_b_early = rel_early && b_ok;
    ready_b_late  = rel_late && b_ok;
    in_wake       = (mode == WAKE);
  end
endmodule
