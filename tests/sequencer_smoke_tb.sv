// Sequencer smoke testbench
`timescale 1ns / 1ps

module sequencer_smoke_tb;

  logic       CLK = 0, EN = 0, WE = 0, SPEED = 0, SLEEP = 0, RST_N = 1'bx;
  logic [4:0] A = '0;
  logic [7:0] D = '0;
  logic       DONE;
  wire        RWLOFF, PWR_OK;
  wire  [3:0] ROW;
  wire  [7:0] DIN;
  wire        CSEL, PRE_N, WLEN, RWLEN, WREN, RD, SPD, HDR, CLAMP, RCLAMP, ISO, READY;

  sequencer dut (.*);

  // Model the replica and the power gate
  // The far end of RWL follows RWLEN by 0.6 ns, DONE fires 1.5 ns later and holds until PRE_N
  // has been low for 0.3 ns, and PWR_OK follows the header 3 ns after HDR falls.
  wire rwl, rwl_fired, pre_n_late;
  assign #0.6 rwl        = RWLEN;
  assign #0.2 RWLOFF     = ~rwl;
  assign #1.5 rwl_fired  = rwl;
  assign #0.3 pre_n_late = PRE_N;
  assign #3.0 PWR_OK     = ~HDR;

  always @* begin
    if (pre_n_late !== 1'b1) DONE = 1'b0;
    else if (rwl_fired === 1'b1) DONE = 1'b1;
  end

  // Count results
  int passed = 0, failed = 0, unknown_outputs = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
      $display("%8.3f ns  pass  %s", $realtime, what);
    end else begin
      failed++;
      $display("%8.3f ns  FAIL  %s", $realtime, what);
    end
  endtask

  // Record edge times and pulse counts
  // Each edge also takes a sequence number, so the order holds within one time step of a zero-delay netlist.
  realtime t_clk, t_pre_up, t_pre_down, t_wlen_up, t_wlen_down, t_done_up, t_rwloff_up;
  realtime t_clamp_up, t_iso_up, t_hdr_up;
  int n_event = 0;
  int n_clk, n_pre_up, n_pre_down, n_wlen_up, n_wlen_down, n_done_up, n_rwloff_up, n_clamp_up, n_iso_up, n_hdr_up;
  int wlen_pulses = 0, rwlen_pulses = 0, row_changes_in_wlen = 0;
  logic [3:0] row_at_wlen;
  logic [7:0] din_at_wlen;
  logic csel_at_wlen, spd_at_wlen, wren_at_wlen, rd_at_wlen, rd_at_wlen_down, wren_outside;

  always @(posedge CLK) begin t_clk = $realtime; n_clk = ++n_event; end
  always @(posedge PRE_N) begin t_pre_up = $realtime; n_pre_up = ++n_event; end
  always @(negedge PRE_N) begin t_pre_down = $realtime; n_pre_down = ++n_event; end
  always @(posedge DONE) begin t_done_up = $realtime; n_done_up = ++n_event; end
  always @(posedge RWLOFF) begin t_rwloff_up = $realtime; n_rwloff_up = ++n_event; end
  always @(posedge CLAMP) begin t_clamp_up = $realtime; n_clamp_up = ++n_event; end
  always @(posedge ISO) begin t_iso_up = $realtime; n_iso_up = ++n_event; end
  always @(posedge HDR) begin t_hdr_up = $realtime; n_hdr_up = ++n_event; end
  always @(posedge RWLEN) rwlen_pulses++;

  always @(posedge WLEN) begin
    t_wlen_up = $realtime;
    n_wlen_up = ++n_event;
    wlen_pulses++;
    #0.05;
    row_at_wlen  = ROW;
    csel_at_wlen = CSEL;
    din_at_wlen  = DIN;
    spd_at_wlen  = SPD;
    wren_at_wlen = WREN;
    rd_at_wlen   = RD;
  end

  always @(negedge WLEN) begin
    t_wlen_down = $realtime;
    n_wlen_down = ++n_event;
    rd_at_wlen_down = RD;
  end

  always @(ROW or CSEL) if (WLEN === 1'b1) row_changes_in_wlen++;

  always @(posedge WREN) if (WLEN !== 1'b1) wren_outside = 1'b1;

  // Count unknown outputs
  task automatic check_known(input string when);
    logic [28:0] outputs;
    int unknown;
    outputs = {ROW, CSEL, DIN, PRE_N, WLEN, RWLEN, WREN, RD, SPD, HDR, CLAMP, RCLAMP, ISO, READY};
    unknown = 0;
    foreach (outputs[i]) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
    unknown_outputs += unknown;
    check(unknown == 0, $sformatf("no unknown output %s (%0d unknown)", when, unknown));
  endtask

  // Wait for READY without a clock
  // READY rises straight from the wake cycle's end term, ahead of the latch that lowers CLAMP, so
  // at zero delay the two can change in either order within one time step. The checks that follow
  // wait 0.01 ns.
  task automatic wait_ready(input string when);
    fork
      wait (READY === 1'b1);
      #100;
    join_any
    disable fork;
    check(READY === 1'b1, $sformatf("READY rises %s without a clock", when));
    #0.01;
  endtask

  // Run one access with a 1 ns setup before CLK
  task automatic access(input bit write, input logic [4:0] address, input logic [7:0] data,
                        input bit speed, input real sleep_after = -1.0);
    WE = write;
    A = address;
    D = data;
    SPEED = speed;
    EN = 1;
    #1 CLK = 1;
    if (sleep_after >= 0) begin
      #(sleep_after) SLEEP = 1;
      #(1.0 - sleep_after) EN = 0;
    end else begin
      #1 EN = 0;
    end
    #2 CLK = 0;
    #16;
  endtask

  // Check one access
  task automatic check_access(input string name, input bit write, input logic [4:0] address,
                              input logic [7:0] data, input bit speed, input int pulses_before);
    check(wlen_pulses == pulses_before + 1, {name, ": one WLEN pulse"});
    check(n_clk < n_pre_up && n_pre_up < n_wlen_up && n_wlen_up < n_done_up && n_done_up < n_wlen_down
          && n_wlen_down < n_rwloff_up && n_rwloff_up < n_pre_down,
          $sformatf("%s: PRE_N up %.2f, WLEN up %.2f, DONE %.2f, WLEN down %.2f, RWLOFF %.2f, PRE_N down %.2f ns after CLK",
                    name, t_pre_up - t_clk, t_wlen_up - t_clk, t_done_up - t_clk, t_wlen_down - t_clk,
                    t_rwloff_up - t_clk, t_pre_down - t_clk));
    check(row_at_wlen === address[4:1] && csel_at_wlen === address[0],
          $sformatf("%s: ROW %b CSEL %b for A %b", name, row_at_wlen, csel_at_wlen, address));
    check(spd_at_wlen === speed, $sformatf("%s: SPD %b", name, spd_at_wlen));
    if (write) begin
      check(din_at_wlen === data, $sformatf("%s: DIN %h", name, din_at_wlen));
      check(wren_at_wlen === 1'b1 && rd_at_wlen === 1'b0, {name, ": WREN high and RD low in the word-line pulse"});
    end else begin
      check(wren_at_wlen === 1'b0 && rd_at_wlen === 1'b1 && rd_at_wlen_down === 1'b1,
            {name, ": RD high and WREN low until WLEN falls"});
    end
    check(PRE_N === 1'b0 && RD === 1'b0 && WREN === 1'b0 && RWLEN === 1'b0 && DONE === 1'b0,
          {name, ": idle afterwards"});
  endtask

  // Run the sequence
  initial begin
    int pulses, rwlen_before;
    wren_outside = 1'b0;

    $display("sequencer smoke: reset from unknown state");
    #1 RST_N = 0;
    #4 check_known("in reset");
    check(HDR === 0 && PRE_N === 0 && WLEN === 0 && RWLEN === 0 && WREN === 0 && RD === 0 && READY === 0,
          "reset: HDR PRE_N WLEN RWLEN WREN RD READY low");
    check(CLAMP === 1 && RCLAMP === 1 && ISO === 1, "reset: CLAMP RCLAMP ISO high");
    check(ROW === 0 && CSEL === 0 && DIN === 0 && SPD === 0, "reset: ROW CSEL DIN SPD cleared");

    $display("sequencer smoke: wake-up after reset");
    rwlen_before = rwlen_pulses;
    #5 RST_N = 1;
    wait_ready("after reset");
    check(rwlen_pulses == rwlen_before + 1 && wlen_pulses == 0, "wake-up runs one replica-only cycle");
    check(CLAMP === 0 && ISO === 0 && RCLAMP === 0 && HDR === 0, "wake-up releases CLAMP ISO RCLAMP");
    check_known("after wake-up");
    #5;

    $display("sequencer smoke: write");
    pulses = wlen_pulses;
    access(1, 5'b10110, 8'hA5, 0);
    check_access("write", 1, 5'b10110, 8'hA5, 0, pulses);

    $display("sequencer smoke: read");
    pulses = wlen_pulses;
    access(0, 5'b01101, 8'h3C, 1);
    check_access("read", 0, 5'b01101, 8'h3C, 1, pulses);

    $display("sequencer smoke: edge with EN low");
    pulses = wlen_pulses;
    WE = 1; A = 5'b11111; D = 8'hFF; SPEED = 0;
    #1 CLK = 1;
    #0.5 check(PRE_N === 0, "EN low: PRE_N stays low");
    #2 CLK = 0;
    #5 check(wlen_pulses == pulses && ROW === 4'b0110 && CSEL === 1 && SPD === 1,
             "EN low: no access and no captured value changes");

    $display("sequencer smoke: edge with READY low, then sleep");
    SLEEP = 1;
    #0.2 check(READY === 0, "SLEEP drops READY at once");
    EN = 1;
    #0.8 CLK = 1;
    #0.5 check(PRE_N === 0, "READY low: PRE_N stays low");
    #1.5 CLK = 0; EN = 0;
    #10 check(wlen_pulses == pulses && ROW === 4'b0110 && DIN !== 8'hFF, "READY low: no access and no captured value changes");
    check(CLAMP === 1 && ISO === 1 && RCLAMP === 1 && HDR === 1, "asleep: CLAMP ISO RCLAMP HDR high");
    check(n_hdr_up > n_clamp_up && n_hdr_up > n_iso_up, "HDR rises after CLAMP and ISO");
    #50;

    $display("sequencer smoke: wake from sleep");
    rwlen_before = rwlen_pulses;
    SLEEP = 0;
    #0.01 check(HDR === 0, "SLEEP low drops HDR at once");
    wait_ready("after sleep");
    check(rwlen_pulses == rwlen_before + 1 && wlen_pulses == pulses, "wake from sleep runs one replica-only cycle");
    #5;

    $display("sequencer smoke: SLEEP 0.1 ns after an accepted edge");
    pulses = wlen_pulses;
    access(0, 5'b00011, 8'h00, 0, 0.1);
    check_access("read before sleep", 0, 5'b00011, 8'h00, 0, pulses);
    check(n_clamp_up > n_pre_down && n_iso_up > n_pre_down && n_hdr_up > n_clamp_up,
          $sformatf("CLAMP, ISO and HDR rise after the access ends (%.2f, %.2f, %.2f ns after CLK)",
                    t_clamp_up - t_clk, t_iso_up - t_clk, t_hdr_up - t_clk));
    check(HDR === 1 && READY === 0, "asleep after the access");
    #20 SLEEP = 0;
    wait_ready("after the second sleep");
    #5;

    $display("sequencer smoke: reset during a write");
    row_changes_in_wlen = 0;
    WE = 1; A = 5'b11101; D = 8'h5A; SPEED = 0; EN = 1;
    #1 CLK = 1;
    #1 EN = 0;
    wait (WLEN === 1'b1);
    #0.2 RST_N = 0;
    #1 check(row_changes_in_wlen == 0, "reset during a write changes no row while WLEN is high");
    check(WLEN === 0 && ROW === 0 && PRE_N === 0 && CLAMP === 1 && HDR === 0, "reset during a write: outputs forced");
    check_known("in the second reset");
    CLK = 0;
    #10;

    $display("sequencer smoke: reset released with SLEEP high");
    SLEEP = 1;
    #2 RST_N = 1;
    #30 check(HDR === 1 && READY === 0 && CLAMP === 1, "release with SLEEP high stays asleep with HDR high");
    SLEEP = 0;
    wait_ready("after a reset released in sleep");
    check_known("at the end");
    check(!wren_outside, "WREN only inside the word-line pulse");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0 || unknown_outputs != 0) $fatal(1, "sequencer smoke bench failed");
    $finish;
  end

  // Stop a hung run
  initial begin
    #2000;
    $display("FAIL  time-out");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "sequencer smoke bench timed out");
  end

endmodule
