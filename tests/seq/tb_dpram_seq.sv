// dpram_seq self-checking bench
`timescale 1ns/1ps
`ifndef WAKE_CYCLES
`define WAKE_CYCLES 1
`endif
`ifndef SEQ_GUARD
`define SEQ_GUARD 0.2
`endif
module tb_dpram_seq;
  localparam real TA = 10.0;      // CLKA period, 100 MHz
  localparam real TCQ = 0.3;      // SoC flop clock-to-Q: SLEEP changes this long after a CLKA edge
  localparam real SETTLE = 0.5;   // compare only this long after any input or clock event
  localparam int  MAXMSG = 30;

  logic CLKA, CLKB, SLEEP, RST_N;
  logic [1:0] HDR_N;
  logic FOOT_EN, ISO_A, ISO_B, WLCLAMP_A, WLCLAMP_B, READY_A, READY_B, ASLEEP, CLKA_PORT, CLKB_PORT;

`ifdef GATES
  dpram_seq dut (.*);
`else
  dpram_seq #(.WAKE_CYCLES(`WAKE_CYCLES)) dut (.*);
`endif

  logic [1:0] m_HDR_N;
  logic m_FOOT_EN, m_ISO_A, m_WLCLAMP_A, m_READY_A, m_ASLEEP;
  logic m_isob_e, m_isob_l, m_rdyb_e, m_rdyb_l, m_in_wake;
  real  m_t_w0;
  dpram_seq_ref #(.WAKE_CYCLES(`WAKE_CYCLES), .GUARD(`SEQ_GUARD)) ref_m (
    .CLKA, .CLKB, .SLEEP, .RST_N, .HDR_N(m_HDR_N), .FOOT_EN(m_FOOT_EN), .ISO_A(m_ISO_A),
    .WLCLAMP_A(m_WLCLAMP_A), .READY_A(m_READY_A), .ASLEEP(m_ASLEEP),
    .iso_b_early(m_isob_e), .iso_b_late(m_isob_l), .ready_b_early(m_rdyb_e),
    .ready_b_late(m_rdyb_l), .in_wake(m_in_wake), .t_w0(m_t_w0));

  // clocks
  bit  clka_en = 1;
  initial begin
    CLKA = 0;
    forever begin #(TA/2); CLKA = clka_en ? ~CLKA : 1'b0; end
  end

  real b_per = 10.0;
  int  clkb_gen = 0;
  task automatic clkb_loop(int g);
    while (g == clkb_gen) begin
      CLKB = 1; #(b_per/2);
      if (g != clkb_gen) break;
      CLKB = 0; #(b_per/2);
    end
  endtask
  // CLKB starts with a rising edge `first` ns from now, period `per`.
  task automatic start_clkb(real per, real first);
    int g;
    clkb_gen++; g = clkb_gen; CLKB = 0; b_per = per;
    fork begin #(first); if (g == clkb_gen) clkb_loop(g); end join_none
  endtask
  task automatic stop_clkb();
    clkb_gen++; CLKB = 0;
  endtask
  task automatic stop_clkb_high();
    clkb_gen++; CLKB = 1;
  endtask

  // checking
  int  checks = 0, failures = 0, nmsg = 0;
  bit  check_on = 0;
  logic [12:0] unknown_seen = '0;  // outputs (bits as in `o` below) ever seen X or Z
  real last_ev = 0;
  always @(CLKA or CLKB or SLEEP or RST_N) last_ev = $realtime;

  task automatic fail(string what);
    failures++;
    if (nmsg < MAXMSG) $display("FAIL %0.2f ns: %s", $realtime, what);
    nmsg++;
  endtask

  task automatic check_now();
    logic [12:0] o;
    checks++;
    o = {HDR_N, FOOT_EN, ISO_A, ISO_B, WLCLAMP_A, WLCLAMP_B, READY_A, READY_B, ASLEEP, CLKA_PORT, CLKB_PORT};
    for (int i = 0; i < 13; i++) if (o[i] !== 1'b0 && o[i] !== 1'b1) unknown_seen[i] = 1;
    if (HDR_N[1] !== m_HDR_N[1])     fail($sformatf("HDR_N[1]=%b model %b", HDR_N[1], m_HDR_N[1]));
    if (HDR_N[0] !== m_HDR_N[0])     fail($sformatf("HDR_N[0]=%b model %b", HDR_N[0], m_HDR_N[0]));
    if (FOOT_EN !== m_FOOT_EN)       fail($sformatf("FOOT_EN=%b model %b", FOOT_EN, m_FOOT_EN));
    if (ISO_A !== m_ISO_A)           fail($sformatf("ISO_A=%b model %b", ISO_A, m_ISO_A));
    if (WLCLAMP_A !== m_WLCLAMP_A)   fail($sformatf("WLCLAMP_A=%b model %b", WLCLAMP_A, m_WLCLAMP_A));
    if (READY_A !== m_READY_A)       fail($sformatf("READY_A=%b model %b", READY_A, m_READY_A));
    if (ASLEEP !== m_ASLEEP)         fail($sformatf("ASLEEP=%b model %b", ASLEEP, m_ASLEEP));
    if (ISO_B !== m_isob_e && ISO_B !== m_isob_l)
      fail($sformatf("ISO_B=%b model %b/%b", ISO_B, m_isob_e, m_isob_l));
    if (WLCLAMP_B !== m_isob_e && WLCLAMP_B !== m_isob_l)
      fail($sformatf("WLCLAMP_B=%b model %b/%b", WLCLAMP_B, m_isob_e, m_isob_l));
    if (READY_B !== m_rdyb_e && READY_B !== m_rdyb_l)
      fail($sformatf("READY_B=%b model %b/%b", READY_B, m_rdyb_e, m_rdyb_l));
    // properties that hold whatever the model says
    if (READY_A === 1'b1 && !(ISO_A === 1'b0 && WLCLAMP_A === 1'b0 && HDR_N === 2'b00 && FOOT_EN === 1'b1))
      fail("READY_A high while port A is isolated, clamped or the header is not fully on");
    if (READY_B === 1'b1 && !(ISO_B === 1'b0 && WLCLAMP_B === 1'b0 && HDR_N === 2'b00 && FOOT_EN === 1'b1))
      fail("READY_B high while port B is isolated, clamped or the header is not fully on");
    if (ASLEEP !== HDR_N[1]) fail("ASLEEP differs from header stage 1 off");
    if (CLKA_PORT !== (CLKA | ISO_A)) fail($sformatf("CLKA_PORT=%b with CLKA %b ISO_A %b", CLKA_PORT, CLKA, ISO_A));
    if (CLKB_PORT !== (CLKB | ISO_B)) fail($sformatf("CLKB_PORT=%b with CLKB %b ISO_B %b", CLKB_PORT, CLKB, ISO_B));
    if (RST_N === 1'b0 && !(HDR_N === 2'b11 && FOOT_EN === 1'b0 && ISO_A === 1'b1 && ISO_B === 1'b1 &&
        WLCLAMP_A === 1'b1 && WLCLAMP_B === 1'b1 && READY_A === 1'b0 && READY_B === 1'b0 && ASLEEP === 1'b1))
      fail($sformatf("RST_N low but not in the retention state: HDR_N %b FOOT_EN %b ISO %b%b WLCLAMP %b%b READY %b%b ASLEEP %b", HDR_N, FOOT_EN, ISO_A, ISO_B, WLCLAMP_A, WLCLAMP_B, READY_A, READY_B, ASLEEP));
  endtask

  // retention watch
  // In retention (the model in OFF with RST_N low, or with SLEEP high once the reset is released)
  // no watched net may change, whatever the clocks do. seq_watch.svh is written by the runner: the
  // flops' clock nets and the port clocks, and in the gate netlist every net but the inputs.
  bit  watch_on = 0;
  int  watch_changes = 0, watch_edges_a = 0, watch_edges_b = 0;
  real t_unsettled = 0;
  always @(SLEEP or RST_N or ref_m.mode or ref_m.released) t_unsettled = $realtime;
  // poll off the stimulus grid, as the strobes do
  initial begin #0.013; forever begin
    #0.05;
    watch_on = check_on && ref_m.mode == ref_m.OFF && $realtime - t_unsettled >= SETTLE &&
               (RST_N === 1'b0 || (RST_N === 1'b1 && SLEEP === 1'b1 && ref_m.released));
  end end
  // A change in the same time step as SLEEP, RST_N or the model is the exit itself, not a fault:
  // look again once that step is over.
  task automatic watch_change(string net);
    real t;
    t = $realtime;
    if (!watch_on) return;
    #0.001;
    if (t - t_unsettled < SETTLE) return;
    watch_changes++;
    fail($sformatf("%s changed in retention", net));
  endtask
  always @(posedge CLKA) if (watch_on) watch_edges_a++;
  always @(posedge CLKB) if (watch_on) watch_edges_b++;
`include "seq_watch.svh"

  // Strobes every 0.25 ns, offset by 13 ps from the stimulus grid so that none falls in the
  // time step of an input change.
  initial begin #0.013; forever begin #0.25; if (check_on && $realtime - last_ev >= SETTLE) check_now(); end end

  // Port releases: A not before WAKE_CYCLES CLKA edges after w0, B not before one CLKB cycle
  // after w0 (two CLKB rising edges after it), and neither without a w0.
  real a_edge_t[$], b_edge_t[$];        // times of the CLKA and CLKB rising edges
  always @(posedge CLKA) begin a_edge_t.push_back($realtime); if (a_edge_t.size() > 16) void'(a_edge_t.pop_front()); end
  always @(posedge CLKB) begin b_edge_t.push_back($realtime); if (b_edge_t.size() > 16) void'(b_edge_t.pop_front()); end
  function automatic int a_edges_between(real t0, real t1);
    int n = 0;
    foreach (a_edge_t[i]) if (a_edge_t[i] > t0 && a_edge_t[i] <= t1) n++;
    return n;
  endfunction
  function automatic int b_edges_between(real t0, real t1);
    int n = 0;
    foreach (b_edge_t[i]) if (b_edge_t[i] > t0 && b_edge_t[i] <= t1) n++;
    return n;
  endfunction
  logic iso_a_prev = 1'bx, iso_b_prev = 1'bx;
  always @(ISO_A) begin
    if (iso_a_prev === 1'b1 && ISO_A === 1'b0 && check_on) begin
      real t; t = $realtime;
      #0.05;   // let the edge recorders and the model run
      if (m_t_w0 < 0 || a_edges_between(m_t_w0, t) < `WAKE_CYCLES)
        fail("port A released too early after w0");
    end
    iso_a_prev = ISO_A;
  end
  always @(ISO_B) begin
    if (iso_b_prev === 1'b1 && ISO_B === 1'b0 && check_on) begin
      real t; int n; t = $realtime;
      #0.05;
      n = (m_t_w0 < 0) ? 0 : b_edges_between(m_t_w0, t);
      if (n < 2) fail($sformatf("port B released %0d CLKB edges after w0 (needs 2)", n));
    end
    iso_b_prev = ISO_B;
  end

  // stimulus helpers
  task automatic edges(int n); repeat (n) @(posedge CLKA); endtask
  // SLEEP changes `at` ns after a CLKA edge, while CLKA is high.
  task automatic set_sleep(logic v, real at = TCQ); @(posedge CLKA); #(at); SLEEP = v; endtask
  // Reset pulse starting `at` ns after the next CLKA edge, `len` ns long, SLEEP = s meanwhile.
  // RST_N never rises on a CLKA edge (a recovery violation, whose outcome no model can predict).
  task automatic reset_pulse(real at, real len, logic s);
    @(posedge CLKA); #(at); RST_N = 0; SLEEP = s; #(len); RST_N = 1;
  endtask
  task automatic wake_up();   // leave retention by the ordinary wake and wait for both ports
    set_sleep(0);
    edges(4 + `WAKE_CYCLES);
    #(3 * b_per);
  endtask
  task automatic sleep_and_wake(int n_asleep);
    set_sleep(1); edges(3 + n_asleep); wake_up();
  endtask
  task automatic show(string s); $display("-- %0.1f ns: %s", $realtime, s); endtask

  integer seed = 20240611;
  real phases[7] = '{0.0, 0.3, -0.3, 0.6, -0.6, 1.0, -1.0};
  real per_b[4]  = '{10.0, 7.3, 13.1, 25.0};
  real sleep_at[6] = '{0.3, 0.8, 1.5, 2.5, 3.5, 4.3};   // ns after a CLKA edge, inside the high phase

  initial begin
    SLEEP = 1'bx; RST_N = 1'bx; CLKB = 0;
    // 1. power-up reset, clocks stopped low, SLEEP unknown: every output must be known at once
    clka_en = 0;
    #0.1 RST_N = 0;
    #1.0 check_on = 1; check_now();
    show("power-up reset");
    #3 clka_en = 1; start_clkb(10.0, 13.0);
    edges(2); SLEEP = 1; edges(2); #2.1 RST_N = 1;
    edges(5);                                  // stays in retention while SLEEP is high
    show("first wake"); wake_up(); edges(3);

    // 2. sleep entry and exit with CLKB stepped against CLKA, and at other periods
    foreach (per_b[k]) foreach (phases[p]) begin
      @(posedge CLKA); start_clkb(per_b[k], TA + phases[p] + (phases[p] < 0 ? per_b[k] : 0.0));
      edges(3);
      sleep_and_wake(k + p % 3);
    end
    show("stepped CLKB done");
    start_clkb(10.0, 10.4);

    // 3. SLEEP for one edge only (entry completes, then wakes); SLEEP again during the wake
    set_sleep(1); set_sleep(0); edges(8); #40;
    set_sleep(1); edges(4); set_sleep(0); edges(1); #(TCQ); SLEEP = 1; edges(6); wake_up();
    show("SLEEP pulses done");

    // 4. CLKB stopped before entry, CLKA stopped in retention, CLKB restarted only after wake
    foreach (phases[p]) begin
      edges(2); #1.7 stop_clkb();              // synchroniser holds 1 as CLKB stops
      set_sleep(1); edges(4);
      #2 clka_en = 0; #137; clka_en = 1;
      set_sleep(0); edges(1);                  // w0
      #(0.1 + p * 1.3);                        // CLKB restarts 0.1 .. 7.9 ns after w0
      start_clkb(10.0 + p, 0.2);
      edges(6);
    end
    // CLKB restarted right at w0 and just before it
    edges(1); stop_clkb(); sleep_and_wake(0);  // wake with CLKB stopped: B must stay held
    edges(5);
    set_sleep(1); edges(5); stop_clkb(); set_sleep(0); start_clkb(10.0, 0.0); edges(6);
    set_sleep(1); edges(5); set_sleep(0); #(TA - TCQ - 0.05); start_clkb(8.0, 0.0); edges(6);
    show("CLKB stopped through sleep done");

    // 5. reset in every state, with SLEEP at 0 and at 1 while RST_N is low
    start_clkb(10.0, 3.1);
    for (int s = 0; s < 2; s++) begin
      edges(3);                       reset_pulse(4.2, 13.7, s); wake_up();  // ACTIVE
      set_sleep(1);                   reset_pulse(2.0, 8.3, s);  wake_up();  // E0
      set_sleep(1); edges(1);         reset_pulse(6.5, 21.0, s); wake_up();  // E1
      set_sleep(1); edges(3);         reset_pulse(1.1, 5.0, s);  wake_up();  // OFF
      set_sleep(1); edges(3); set_sleep(0); #1.5 RST_N = 0; SLEEP = s; #9 RST_N = 1; wake_up(); // SLEEP low, before w0
      set_sleep(1); edges(3); set_sleep(0); reset_pulse(0.8, 3.0, s); wake_up();  // WAKE (after w0)
      set_sleep(1); edges(3); set_sleep(0); set_sleep(1); reset_pulse(2.0, 4.0, s); wake_up();  // E0 taken in WAKE
      stop_clkb(); set_sleep(1); edges(3); start_clkb(37.0, 3.0); set_sleep(0); edges(2 + `WAKE_CYCLES);
                                      reset_pulse(3.3, 4.0, s);  wake_up();  // A released, B not yet
      start_clkb(10.0, 3.1);
      @(posedge CLKA); #2.2 RST_N = 0; #3 RST_N = 1; edges(1); reset_pulse(5.0, 2.0, s); wake_up(); // during reset release
    end
    show("reset in every state done");

    // 6. SLEEP rising and falling at points across CLKA's high phase, CLKB running
    start_clkb(10.0, 2.7);
    foreach (sleep_at[i]) begin
      set_sleep(1, sleep_at[i]); edges(4);
      set_sleep(0, sleep_at[(i + 2) % $size(sleep_at)]); edges(3 + `WAKE_CYCLES); #(3 * b_per);
      set_sleep(1, sleep_at[i]); set_sleep(0, sleep_at[(i + 3) % $size(sleep_at)]); edges(6);
    end
    show("SLEEP phases done");

    // 7. CLKB stopped low or high during entry and in retention, restarted in retention or
    //    during the wake
    foreach (phases[p]) begin
      start_clkb(10.0 + p, 1.3 + p * 0.7); edges(2);
      set_sleep(1); edges(1 + p % 3);
      if (p % 2) stop_clkb_high(); else stop_clkb();
      edges(4);
      start_clkb(9.0 + p, 0.4 + p * 1.1); edges(3);
      if (p % 3 == 0) begin stop_clkb(); edges(2); start_clkb(10.0, 3.3); edges(2); end
      set_sleep(0); edges(1); #(1.0 + p);
      if (p % 2) begin stop_clkb_high(); #(15.0 + 3.0 * p); start_clkb(11.0, 0.5); end
      edges(4 + `WAKE_CYCLES); #(3 * b_per);
    end
    show("CLKB stops across sleep done");

    // 8. RST_N held low with both clocks running, SLEEP high and low
    start_clkb(10.0, 4.1);
    for (int s = 0; s < 2; s++) begin
      edges(2); @(posedge CLKA); #3.3 RST_N = 0; SLEEP = s; edges(8);
      #1.7 RST_N = 1; edges(6); wake_up();
    end
    show("long resets done");

    // 9. seeded random run: SLEEP at random points of the high phase, CLKB period and phase, CLKB
    //    stops, rare resets
    for (int i = 0; i < 400; i++) begin
      int r;
      r = $unsigned($random(seed)) % 100;
      if (r < 20)      set_sleep(~SLEEP, 0.3 + ($unsigned($random(seed)) % 40) / 10.0);
      else if (r < 25) start_clkb(6.0 + ($unsigned($random(seed)) % 200) / 10.0, ($unsigned($random(seed)) % 100) / 10.0);
      else if (r < 27) stop_clkb();
      else if (r < 29) reset_pulse(($unsigned($random(seed)) % 90) / 10.0 + 0.5, 2.05 + ($unsigned($random(seed)) % 200) / 10.0, $random(seed));
      else             edges(1);
      if (SLEEP === 1'bx) SLEEP = 0;
    end
    start_clkb(10.0, 1.0); wake_up(); edges(3);

    check_on = 0;
    $display("seqbench: retention watch: nets %0d, CLKA edges %0d, CLKB edges %0d, changes %0d",
             WATCH_NETS, watch_edges_a, watch_edges_b, watch_changes);
    $display("seqbench: checks %0d failures %0d unknown_outputs %0d", checks, failures,
             $countones(unknown_seen));
    $finish;
  end

  initial begin #400_000; $display("seqbench: TIMEOUT"); $fatal(1, "bench did not finish"); end
endmodule
