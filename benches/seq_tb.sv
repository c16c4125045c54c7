// Sequencer logic bench
`timescale 1ns / 1ps

module seq_tb;

  logic       CLK = 0, EN = 0, WE = 1'bx, SPEED = 1'bx, SLEEP = 0, RST_N = 1'bx;
  logic [4:0] A = 'x;
  logic [7:0] D = 'x;
  wire  [7:0] Q;
  wire        READY;
  real        VDD = 1.2, VDDA = 1.2, VSS = 0.0;

  fusarow dut (
      .CLK(CLK), .EN(EN), .WE(WE), .SPEED(SPEED), .SLEEP(SLEEP), .RST_N(RST_N),
      .A0(A[0]), .A1(A[1]), .A2(A[2]), .A3(A[3]), .A4(A[4]),
      .D0(D[0]), .D1(D[1]), .D2(D[2]), .D3(D[3]), .D4(D[4]), .D5(D[5]), .D6(D[6]), .D7(D[7]),
      .Q0(Q[0]), .Q1(Q[1]), .Q2(Q[2]), .Q3(Q[3]), .Q4(Q[4]), .Q5(Q[5]), .Q6(Q[6]), .Q7(Q[7]),
      .READY(READY), .VDD(VDD), .VDDA(VDDA), .VSS(VSS)
  );

  string view = "rtl";
  int passed = 0, failures = 0, unknown_outputs = 0, rule_breaks = 0;

  // Report one check
  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
      $display("%10.3f ns  pass  %s", $realtime, what);
    end else begin
      failures++;
      $display("%10.3f ns  FAIL  %s", $realtime, what);
    end
  endtask

  // Report a monitor's finding at once
  task automatic flag(input string what);
    failures++;
    $display("%10.3f ns  FAIL  %s", $realtime, what);
  endtask

  // Scoreboard
  logic [7:0] expected[32];
  logic [7:0] q_expected = '0;
  bit q_may_change = 0, q_watch = 0;

  function automatic int storage_errors();
    int count = 0;
    for (int address = 0; address < 32; address++)
      if (dut.word(address) !== expected[address]) count++;
    return count;
  endfunction

  // Record edges
  // Each edge takes a sequence number, since the sequencer has no gate delays and PRE_N, WLEN
  // and DONE can change in one time step.
  int n_event = 0;
  int n_clk, n_pre_up, n_pre_down, n_wlen_up, n_wlen_down, n_rwlen_up, n_rwlen_down;
  int n_done_up, n_rwloff_up, n_clamp_up, n_clamp_down, n_rclamp_up, n_rclamp_down;
  int n_iso_up, n_iso_down, n_hdr_up, n_hdr_down, n_pwr_ok_up, n_ready_up, n_ready_down, n_done_down;
  realtime t_clk, t_pre_up, t_pre_down, t_wlen_up, t_wlen_down, t_done_up, t_rwloff_up;
  realtime t_hdr_up, t_hdr_down, t_pwr_ok_up, t_ready_up, t_sleep_up, t_sleep_down, t_clamp_down;
  int wlen_pulses = 0, rwlen_pulses = 0, wren_pulses = 0, rd_pulses = 0, sae_pulses = 0;
  int done_pulses = 0, ready_rises = 0, busy_rises = 0;
  logic [3:0] row_at_wlen;
  logic [7:0] din_at_wlen;
  logic csel_at_wlen, spd_at_wlen;
  logic [15:0] word_lines_seen = '0;

  always @(posedge CLK) begin t_clk = $realtime; n_clk = ++n_event; end
  always @(posedge dut.PRE_N) begin t_pre_up = $realtime; n_pre_up = ++n_event; end
  always @(negedge dut.PRE_N) begin t_pre_down = $realtime; n_pre_down = ++n_event; end
  always @(negedge dut.WLEN) begin t_wlen_down = $realtime; n_wlen_down = ++n_event; end
  always @(posedge dut.RWLEN) begin n_rwlen_up = ++n_event; rwlen_pulses++; end
  always @(negedge dut.RWLEN) n_rwlen_down = ++n_event;
  always @(posedge dut.DONE) begin t_done_up = $realtime; n_done_up = ++n_event; done_pulses++; end
  always @(negedge dut.DONE) n_done_down = ++n_event;
  always @(posedge dut.RWLOFF) begin t_rwloff_up = $realtime; n_rwloff_up = ++n_event; end
  always @(posedge dut.CLAMP) n_clamp_up = ++n_event;
  always @(negedge dut.CLAMP) begin t_clamp_down = $realtime; n_clamp_down = ++n_event; end
  always @(posedge dut.RCLAMP) n_rclamp_up = ++n_event;
  always @(negedge dut.RCLAMP) n_rclamp_down = ++n_event;
  always @(posedge dut.ISO) n_iso_up = ++n_event;
  always @(negedge dut.ISO) n_iso_down = ++n_event;
  always @(posedge dut.HDR) begin t_hdr_up = $realtime; n_hdr_up = ++n_event; end
  always @(negedge dut.HDR) begin t_hdr_down = $realtime; n_hdr_down = ++n_event; end
  always @(posedge dut.PWR_OK) begin t_pwr_ok_up = $realtime; n_pwr_ok_up = ++n_event; end
  always @(posedge READY) begin t_ready_up = $realtime; n_ready_up = ++n_event; ready_rises++; end
  always @(negedge READY) n_ready_down = ++n_event;
  always @(posedge SLEEP) t_sleep_up = $realtime;
  always @(negedge SLEEP) t_sleep_down = $realtime;
  always @(posedge dut.WREN) wren_pulses++;
  always @(posedge dut.RD) rd_pulses++;
  always @(posedge dut.SAE) sae_pulses++;
  always @(posedge dut.u_seq.busy) busy_rises++;
  always @(dut.WL) word_lines_seen |= dut.WL;

  always @(posedge dut.WLEN) begin
    t_wlen_up = $realtime;
    n_wlen_up = ++n_event;
    wlen_pulses++;
    #0.01;
    row_at_wlen  = dut.ROW;
    csel_at_wlen = dut.CSEL;
    din_at_wlen  = dut.DIN;
    spd_at_wlen  = dut.SPD;
  end

  // Watch the access order
  // These run through every case, so a slip shows even where no case looks for it.
  bit access_write = 0, access_read = 0;

  always @(posedge dut.WLEN) begin
    if (dut.PRE_N !== 1'b1) flag("WLEN rose while PRE_N was low");
    if (dut.CLAMP !== 1'b0) flag("WLEN rose while CLAMP was high");
  end

  always @(posedge dut.RWLEN) begin
    if (dut.PRE_N !== 1'b1) flag("RWLEN rose while PRE_N was low");
    if (dut.RCLAMP !== 1'b0) flag("RWLEN rose while RCLAMP was high");
  end

  always @(posedge dut.WREN) begin
    if (dut.PRE_N !== 1'b1) flag("WREN rose while PRE_N was low");
    if (!access_write) flag("WREN rose outside a write");
  end

  always @(posedge dut.RD) begin
    if (dut.PRE_N !== 1'b1) flag("RD rose while PRE_N was low");
    if (!access_read) flag("RD rose outside a read");
  end

  always @(posedge dut.SAE)
    if (!access_read || dut.RD !== 1'b1) flag("SAE rose outside a read");

  // Judge the end of an access
  // The wake cycle releases precharge without waiting for RWLOFF, since every array word line
  // is clamped then, so RWLOFF is required only after an access with a word line.
  bit word_line_cycle = 0;

  always @(posedge dut.WLEN) word_line_cycle = 1;

  always @(negedge dut.PRE_N) begin
    if (dut.WLEN !== 1'b0 || dut.RWLEN !== 1'b0 || dut.WREN !== 1'b0)
      flag($sformatf("PRE_N fell with WLEN %b RWLEN %b WREN %b", dut.WLEN, dut.RWLEN, dut.WREN));
    if (dut.WL !== '0 || word_line_cycle && (dut.RWLOFF !== 1'b1 || dut.RWL !== 1'b0))
      flag($sformatf("PRE_N fell before the word line was off (RWLOFF %b RWL %b WL %h)",
                     dut.RWLOFF, dut.RWL, dut.WL));
    word_line_cycle = 0;
  end

  // Check RD once PRE_N has settled low
  // RD is gated by PRE_N itself, so at zero delay it falls in the same time step, after PRE_N.
  always @(negedge dut.PRE_N) begin
    #0.001;
    if (dut.PRE_N === 1'b0 && dut.RD !== 1'b0) flag("RD stayed high after PRE_N fell");
  end

  always @(dut.ROW or dut.CSEL or dut.DIN or dut.SPD)
    if (dut.WLEN === 1'b1)
      flag($sformatf("ROW %h CSEL %b DIN %h SPD %b changed while WLEN was high", dut.ROW,
                     dut.CSEL, dut.DIN, dut.SPD));

  always @(posedge dut.HDR)
    if (dut.PRE_N !== 1'b0 || dut.WLEN !== 1'b0 || dut.RWLEN !== 1'b0 || dut.DONE !== 1'b0
        || dut.RWLOFF !== 1'b1 || dut.CLAMP !== 1'b1 || dut.RCLAMP !== 1'b1 || dut.ISO !== 1'b1)
      flag("HDR rose while the macro was not idle and clamped");

  // Keep the clamps off driven word lines
  // A clamp may rise only on a word line that is already low with its driver off. Reset forces the
  // clamps at once, as the pin table states, so it is left out.
  always @(posedge dut.RCLAMP) begin
    #0.001;
    if (RST_N === 1'b1 && dut.RCLAMP === 1'b1 && (dut.RWLEN !== 1'b0 || dut.RWL !== 1'b0))
      flag($sformatf("RCLAMP rose with RWLEN %b RWL %b", dut.RWLEN, dut.RWL));
  end

  always @(posedge dut.CLAMP) begin
    #0.001;
    if (RST_N === 1'b1 && dut.CLAMP === 1'b1 && (dut.WLEN !== 1'b0 || dut.WL !== '0))
      flag($sformatf("CLAMP rose with WLEN %b WL %h", dut.WLEN, dut.WL));
  end

  always @(Q)
    if (q_watch && !q_may_change) flag($sformatf("Q changed to %h outside a read", Q));

  // Watch the pin rules
  // Cases that break a rule on purpose set rules_waived, so that only the sequencer's answer is judged.
  bit rules_waived = 0, sleep_pending = 0;
  realtime t_clk_last = -100.0, t_inputs = -100.0;

  always @(EN or WE or A or D or SPEED) t_inputs = $realtime;
  always @(posedge SLEEP) sleep_pending = 1;
  always @(posedge READY) sleep_pending = 0;

  always @(posedge CLK)
    if (!rules_waived) begin
      if ($realtime - t_clk_last < 10.0 - 1e-6)
        rule_break($sformatf("CLK period %.3f ns", $realtime - t_clk_last));
      if (READY === 1'b1 && $realtime - t_ready_up < 1.0 - 1e-6)
        rule_break($sformatf("CLK %.3f ns after READY", $realtime - t_ready_up));
      if (EN === 1'b1 && $realtime - t_inputs < 0.8 - 1e-6)
        rule_break($sformatf("inputs %.3f ns before CLK", $realtime - t_inputs));
      t_clk_last = $realtime;
    end

  always @(EN or RST_N or sleep_pending)
    if (!rules_waived && EN !== 1'b0 && (RST_N !== 1'b1 || sleep_pending))
      rule_break("EN not low after SLEEP rose or while RST_N was low");

  task automatic rule_break(input string what);
    rule_breaks++;
    flag({"pin rule broken by the stimulus: ", what});
  endtask

  // Wait for HDR or READY with a time-out
  task automatic wait_hdr(output bit seen);
    seen = 0;
    fork
      begin
        wait (dut.HDR === 1'b1);
        seen = 1;
      end
      #50;
    join_any
    disable fork;
  endtask

  task automatic wait_ready_pin(output bit seen);
    seen = 0;
    fork
      begin
        wait (READY === 1'b1);
        seen = 1;
      end
      #100;
    join_any
    disable fork;
  endtask

  task automatic wait_ready(input string when);
    bit seen;
    wait_ready_pin(seen);
    check(seen, $sformatf("READY rises %s without a clock", when));
  endtask

  // Count unknown sequencer outputs
  task automatic count_unknown(input string when);
    logic [24:0] outputs;
    int unknown = 0;
    outputs = {dut.u_seq.ROW, dut.u_seq.CSEL, dut.u_seq.DIN, dut.u_seq.PRE_N, dut.u_seq.WLEN,
               dut.u_seq.RWLEN, dut.u_seq.WREN, dut.u_seq.RD, dut.u_seq.SPD, dut.u_seq.HDR,
               dut.u_seq.CLAMP, dut.u_seq.RCLAMP, dut.u_seq.ISO, dut.u_seq.READY, READY};
    foreach (outputs[i]) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
    unknown_outputs += unknown;
    check(unknown == 0, $sformatf("no unknown output %s (%0d unknown)", when, unknown));
  endtask

  // Check one access
  task automatic check_access(input string name, input bit write, input logic [4:0] address,
                              input logic [7:0] data, input bit speed, input int wlen_before,
                              input int rwlen_before, input int wren_before, input int rd_before,
                              input int sae_before, input int edge_event, input realtime edge_time);
    int errors;
    check(wlen_pulses == wlen_before + 1 && rwlen_pulses == rwlen_before + 1,
          $sformatf("%s: one WLEN and one RWLEN pulse (%0d, %0d)", name, wlen_pulses - wlen_before,
                    rwlen_pulses - rwlen_before));
    check(edge_event < n_pre_up && n_pre_up < n_wlen_up && n_wlen_up < n_done_up
          && n_done_up < n_wlen_down && n_wlen_down < n_rwloff_up && n_rwloff_up < n_pre_down,
          $sformatf("%s: order of CLK, PRE_N up %.2f, WLEN up %.2f, DONE %.2f, WLEN down %.2f, RWLOFF %.2f, PRE_N down %.2f ns",
                    name, t_pre_up - edge_time, t_wlen_up - edge_time, t_done_up - edge_time,
                    t_wlen_down - edge_time, t_rwloff_up - edge_time, t_pre_down - edge_time));
    check(row_at_wlen === address[4:1] && csel_at_wlen === address[0] && spd_at_wlen === speed
          && (!write || din_at_wlen === data),
          $sformatf("%s: ROW %h CSEL %b SPD %b DIN %h captured", name, row_at_wlen, csel_at_wlen,
                    spd_at_wlen, din_at_wlen));
    check(word_lines_seen === 16'd1 << address[4:1],
          $sformatf("%s: word line of row %0d alone (WL %h)", name, address[4:1], word_lines_seen));
    check(wren_pulses - wren_before == (write ? 1 : 0) && rd_pulses - rd_before == (write ? 0 : 1)
          && sae_pulses - sae_before == (write ? 0 : 1),
          $sformatf("%s: WREN %0d, RD %0d and SAE %0d pulses", name, wren_pulses - wren_before,
                    rd_pulses - rd_before, sae_pulses - sae_before));
    errors = storage_errors();
    check(Q === q_expected && errors == 0,
          $sformatf("%s of word %0d: Q %h (expected %h), %0d stored words wrong", name, address, Q,
                    q_expected, errors));
    check(dut.PRE_N === 1'b0 && dut.RWLEN === 1'b0 && dut.DONE === 1'b0 && dut.RWLOFF === 1'b1,
          {name, ": idle by the next cycle"});
  endtask

  // Run one access
  // Inputs change setup before CLK, EN falls 1 ns after it, and the next call may follow at
  // once, which gives the 10 ns minimum period.
  task automatic access(input bit write, input logic [4:0] address, input logic [7:0] data,
                        input bit speed, input real setup = 1.0);
    int wlen_before, rwlen_before, wren_before, rd_before, sae_before;
    string name;
    if (write) name = "write";
    else if (speed) name = "slow read";
    else name = "fast read";
    wlen_before = wlen_pulses;
    rwlen_before = rwlen_pulses;
    wren_before = wren_pulses;
    rd_before = rd_pulses;
    sae_before = sae_pulses;
    access_write = write;
    access_read = !write;
    q_may_change = !write;
    word_lines_seen = '0;
    EN = 1;
    WE = write;
    A = address;
    D = data;
    SPEED = speed;
    #(setup) CLK = 1;
    if (write) expected[address] = data;
    else q_expected = expected[address];
    #1 EN = 0;
    #4 CLK = 0;
    #4;
    check_access(name, write, address, data, speed, wlen_before, rwlen_before, wren_before,
                 rd_before, sae_before, n_clk, t_clk);
    access_write = 0;
    access_read = 0;
    q_may_change = 0;
  endtask

  // Clock an edge that must be ignored
  task automatic ignored_edge(input string when, input bit enable);
    int wlen_before, rwlen_before;
    wlen_before = wlen_pulses;
    rwlen_before = rwlen_pulses;
    rules_waived = enable;
    EN = enable;
    WE = 1;
    A = 5'h1f;
    D = ~expected[31];
    SPEED = 0;
    #1 CLK = 1;
    #1 EN = 0;
    rules_waived = 0;
    #1 CLK = 0;
    #2;
    check(wlen_pulses == wlen_before && rwlen_pulses == rwlen_before && storage_errors() == 0
          && dut.PRE_N === 1'b0, $sformatf("CLK edge %s is ignored", when));
  endtask

  // Enter sleep from idle
  task automatic enter_sleep(input string when);
    bit seen;
    SLEEP = 1;
    #0.001;
    check(READY === 1'b0 && dut.u_seq.READY === 1'b0, {when, ": READY falls at once when SLEEP rises"});
    wait_hdr(seen);
    check(seen && n_clamp_up < n_hdr_up && n_rclamp_up < n_hdr_up && n_iso_up < n_hdr_up
          && dut.CLAMP === 1'b1 && dut.RCLAMP === 1'b1 && dut.ISO === 1'b1,
          $sformatf("%s: CLAMP, RCLAMP and ISO rise before HDR (HDR %.2f ns after SLEEP)", when,
                    t_hdr_up - t_sleep_up));
  endtask

  // Wake without a clock
  task automatic wake(input string when, input real edge_after = -1.0);
    int wlen_before, rwlen_before, done_before, errors;
    bit seen;
    wlen_before = wlen_pulses;
    rwlen_before = rwlen_pulses;
    done_before = done_pulses;
    SLEEP = 0;
    #0.001;
    check(dut.HDR === 1'b0, {when, ": HDR falls at once when SLEEP falls"});

    // Clock an edge while the periphery ramps
    // The inputs change edge_after from SLEEP falling, and CLK rises 0.1 ns later.
    if (edge_after >= 0.0) begin
      #(edge_after);
      rules_waived = 1;
      EN = 1;
      WE = 1;
      A = 5'h00;
      D = ~expected[0];
      #0.1 CLK = 1;
      #0.5 EN = 0;
      CLK = 0;
      rules_waived = 0;
    end

    wait_ready_pin(seen);
    check(seen, {when, ": READY rises without a clock"});
    check(n_hdr_down < n_pwr_ok_up && n_pwr_ok_up < n_rclamp_down && n_rclamp_down < n_rwlen_up
          && n_rwlen_up < n_done_up && n_done_up < n_clamp_down && n_done_up < n_iso_down
          && n_clamp_down <= n_ready_up && n_iso_down <= n_ready_up,
          $sformatf("%s: HDR down, PWR_OK %.2f, RCLAMP down, RWLEN, DONE %.2f, CLAMP and ISO down %.2f, READY %.2f ns",
                    when, t_pwr_ok_up - t_hdr_down, t_done_up - t_hdr_down,
                    t_clamp_down - t_hdr_down, t_ready_up - t_hdr_down));
    check(wlen_pulses == wlen_before && rwlen_pulses == rwlen_before + 1
          && done_pulses == done_before + 1,
          $sformatf("%s: one replica-only cycle (%0d RWLEN, %0d WLEN, %0d DONE)", when,
                    rwlen_pulses - rwlen_before, wlen_pulses - wlen_before,
                    done_pulses - done_before));
    errors = storage_errors();
    check(errors == 0 && Q === q_expected,
          $sformatf("%s: every word kept (%0d wrong) and Q held at %h", when, errors, Q));
  endtask

  // Access first after READY
  // EN follows READY by 0.2 ns and CLK comes 1 ns after READY, the least the pin rules allow.
  // The access lowers READY and raises it again, so the rise that it follows is kept beforehand.
  task automatic first_access(input string when, input bit write, input logic [4:0] address,
                              input logic [7:0] data, input bit speed);
    int n_ready;
    realtime t_ready;
    wait (READY === 1'b1);
    #0.2;
    n_ready = n_ready_up;
    t_ready = t_ready_up;
    access(write, address, data, speed, 0.8);
    check(n_clk > n_ready && t_clk - t_ready > 1.0 - 1e-6 && t_clk - t_ready < 1.0 + 1e-6,
          $sformatf("first access %s, clocked %.3f ns after READY", when, t_clk - t_ready));
  endtask

  // Sweep SLEEP around one CLK edge
  // EN stays high through the edge in every case, so that the sequencer alone decides whether
  // the edge is taken. An edge that SLEEP precedes by at least 1 ns must be refused, one that
  // comes before SLEEP must be taken, and one in between may go either way but must be whole.
  task automatic sleep_case(input bit write, input int offset_ps);
    logic [4:0] address;
    logic [7:0] data, q_before;
    int wlen_before, wren_before, rd_before, sae_before, errors, pre_down_before;
    bit taken, must_take, must_refuse, seen;
    real offset;
    string name, kind, outcome;

    if (write) kind = "write";
    else kind = "read";
    offset = offset_ps / 1000.0;
    address = (offset_ps / 20 + 50) % 32;
    data = write ? ~expected[address] : 8'hxx;
    name = $sformatf("%s with SLEEP %+.2f ns from CLK", kind, offset);
    must_take = offset_ps > 0;
    must_refuse = offset_ps <= -1000;
    wlen_before = wlen_pulses;
    wren_before = wren_pulses;
    rd_before = rd_pulses;
    sae_before = sae_pulses;
    q_before = Q;
    rules_waived = 1;
    access_write = write;
    access_read = !write;
    q_may_change = !write;

    // Drive the edge and SLEEP
    EN = 1;
    WE = write;
    A = address;
    D = data;
    SPEED = 0;
    fork
      #1.5 CLK = 1;
      #(1.5 + offset) SLEEP = 1;
    join
    #1 EN = 0;
    #3 CLK = 0;

    // Wait for sleep
    wait_hdr(seen);
    taken = wlen_pulses > wlen_before;
    rules_waived = 0;
    access_write = 0;
    access_read = 0;
    q_may_change = 0;
    if (taken) begin
      if (write) expected[address] = data;
      else q_expected = expected[address];
    end
    check(seen, {name, ": sleep entered"});
    if (taken) outcome = "taken";
    else outcome = "refused";
    check(!(must_take && !taken) && !(must_refuse && taken), $sformatf("%s: edge %s", name, outcome));
    if (taken)
      check(wlen_pulses == wlen_before + 1 && n_pre_down < n_clamp_up && n_pre_down < n_iso_up
            && n_pre_down < n_rclamp_up && n_clamp_up < n_hdr_up
            && wren_pulses - wren_before == (write ? 1 : 0)
            && sae_pulses - sae_before == (write ? 0 : 1),
            {name, ": access completes before CLAMP, RCLAMP and ISO rise"});
    else
      check(wlen_pulses == wlen_before && wren_pulses == wren_before && rd_pulses == rd_before
            && Q === q_before, {name, ": nothing started"});
    errors = storage_errors();
    check(errors == 0 && Q === q_expected,
          $sformatf("%s: Q %h (expected %h), %0d stored words wrong", name, Q, q_expected, errors));

    // Resynchronise after a failed case
    // Without this one wrong word would fail every later case as well.
    if (errors != 0 || Q !== q_expected) begin
      for (int i = 0; i < 32; i++) expected[i] = dut.word(i);
      q_expected = Q;
    end

    // Wake and read the word back
    #10;
    wake(name, 0);
    first_access({"after ", name}, 0, address, 'x, 0);
  endtask

  // Raise SLEEP again during a wake-up
  // SLEEP falls, rises again offset_ps later and stays high, so the wake-up is cut at that point.
  // Every case must end asleep and idle with the header off, and the next wake-up and its first
  // read must work.
  int wake_cases[3];
  string wake_case_inputs[3] = '{"SLEEP", "RST_N", "CLK"};

  task automatic wake_sleep_case(input int offset_ps);
    int errors;
    bit seen;
    real offset;
    string name;

    offset = offset_ps / 1000.0;
    name = $sformatf("SLEEP raised %.2f ns into the wake-up", offset);
    #5 enter_sleep({"sleep before ", name});
    #20 SLEEP = 0;
    #(offset) SLEEP = 1;
    wait_hdr(seen);
    check(seen, $sformatf("%s: HDR rises (%.2f ns after SLEEP)", name, t_hdr_up - t_sleep_up));
    #20;
    check(dut.HDR === 1'b1 && dut.PRE_N === 1'b0 && dut.WLEN === 1'b0 && dut.RWLEN === 1'b0
          && dut.RWL === 1'b0 && dut.DONE === 1'b0 && dut.CLAMP === 1'b1 && dut.RCLAMP === 1'b1
          && dut.ISO === 1'b1 && READY === 1'b0,
          $sformatf("%s: asleep 20 ns later (HDR %b PRE_N %b RWLEN %b RWL %b DONE %b RCLAMP %b ISO %b)",
                    name, dut.HDR, dut.PRE_N, dut.RWLEN, dut.RWL, dut.DONE, dut.RCLAMP, dut.ISO));
    errors = storage_errors();
    check(errors == 0 && Q === q_expected,
          $sformatf("%s: every word kept (%0d wrong) and Q held at %h", name, errors, Q));
    wake(name);
    first_access({"after ", name}, 0, (offset_ps / 50) % 32, 'x, 0);
    wake_cases[0]++;
  endtask

  // Pulse RST_N during a wake-up
  // RST_N falls offset_ps after SLEEP falls and rises 1 ns later, so the wake-up starts again from
  // reset. READY must rise without a clock, no array word line may rise, and every word is kept.
  task automatic wake_reset_case(input int offset_ps);
    int wlen_before, errors;
    bit seen;
    real offset;
    string name;

    offset = offset_ps / 1000.0;
    name = $sformatf("RST_N pulsed %.2f ns into the wake-up", offset);
    #5 enter_sleep({"sleep before ", name});
    wlen_before = wlen_pulses;
    #20 SLEEP = 0;
    #(offset) RST_N = 0;
    #1 RST_N = 1;
    wait_ready_pin(seen);
    check(seen && n_ready_up > n_done_up && n_done_up > n_pwr_ok_up,
          {name, ": READY rises after a replica-only cycle, without a clock"});
    errors = storage_errors();
    check(wlen_pulses == wlen_before && errors == 0 && Q === q_expected,
          $sformatf("%s: no word line (%0d WLEN), every word kept (%0d wrong) and Q held at %h", name,
                    wlen_pulses - wlen_before, errors, Q));
    first_access({"after ", name}, 1, (offset_ps / 50) % 32, 8'(offset_ps / 50) ^ 8'ha5, 0);
    wake_cases[1]++;
  endtask

  // Clock an edge during a wake-up
  // The inputs change offset_ps after SLEEP falls and CLK rises 0.1 ns later, with EN high. The
  // last edges end after READY rises, so the read after the wake-up follows READY by 5 ns.
  task automatic wake_edge_case(input int offset_ps);
    string name;

    name = $sformatf("wake-up with a CLK edge %.2f ns after SLEEP fell", offset_ps / 1000.0 + 0.1);
    #5 enter_sleep({"sleep before the ", name});
    #20 wake(name, offset_ps / 1000.0);
    #5 access(0, (offset_ps / 50) % 32, 'x, 1);
    wake_cases[2]++;
  endtask

  // Clock edges at short periods
  // EN stays high and CLK runs at one period through a burst of edges with random accesses, so
  // that edges fall inside the access before them. READY as the edge comes decides what must
  // happen: with READY high the access runs, and with READY low every capture flop, BUSY, the
  // word lines, the array and Q stay as they were. At the least period every edge must be taken.
  int seed = 20260, early_taken[4], early_refused[4];
  string early_kinds[4] = '{"fast read", "slow read", "fast write", "slow write"};

  function automatic logic [15:0] captured();
    return {dut.u_seq.ROW, dut.u_seq.CSEL, dut.u_seq.DIN, dut.u_seq.SPD, dut.u_seq.we_q, dut.u_seq.rd_q};
  endfunction

  task automatic early_edges(input real period, input int edges);
    logic [15:0] held;
    logic [4:0] address;
    logic [7:0] data;
    bit write, speed, ready, in_flight, seen;
    int kind, wlen_before, rwlen_before, wren_before, rd_before, sae_before, busy_before;
    int ready_rises_before, pre_up_before, edge_event;
    realtime edge_time;
    string name, access_name;

    in_flight = 0;
    rules_waived = 1;
    EN = 1;

    // Pass once more after the last edge to judge its access
    for (int index = 0; index <= edges; index++) begin
      // Drive the next access half a period ahead
      if (index < edges) begin
        WE = $random(seed);
        SPEED = $random(seed);
        A = $random(seed);
        D = $random(seed);
        if (WE && D === expected[A]) D = ~D;
      end else EN = 0;
      #(period / 2);

      // Judge the access in flight once READY is back
      if (in_flight && (READY === 1'b1 || index == edges)) begin
        if (index == edges) begin
          wait_ready_pin(seen);
          check(seen, {access_name, ": READY rises after the burst"});
        end
        check_access(access_name, write, address, data, speed, wlen_before, rwlen_before,
                     wren_before, rd_before, sae_before, edge_event, edge_time);
        check(ready_rises == ready_rises_before + 1 && n_done_down > n_done_up
              && n_done_up > edge_event && n_ready_up > n_done_down,
              $sformatf("%s: READY low from the edge until DONE fell (%0d READY rises)", access_name,
                        ready_rises - ready_rises_before));
        access_write = 0;
        access_read = 0;
        q_may_change = 0;
        in_flight = 0;
      end
      if (index == edges) break;

      // Clock the edge
      kind = {WE, SPEED};
      name = $sformatf("%s at %.1f ns period, edge %0d", early_kinds[kind], period, index);
      ready = READY;
      held = captured();
      busy_before = busy_rises;
      pre_up_before = n_pre_up;
      if (ready) begin
        write = WE;
        speed = SPEED;
        address = A;
        data = D;
        wlen_before = wlen_pulses;
        rwlen_before = rwlen_pulses;
        wren_before = wren_pulses;
        rd_before = rd_pulses;
        sae_before = sae_pulses;
        ready_rises_before = ready_rises;
        access_write = write;
        access_read = !write;
        q_may_change = !write;
        word_lines_seen = '0;
      end
      CLK = 1;
      #0.01;

      if (ready) begin
        early_taken[kind]++;
        edge_event = n_clk;
        edge_time = t_clk;
        access_name = {"early ", name};
        name = $sformatf("%s of word %0d", name, address);
        if (write) expected[address] = data;
        else q_expected = expected[address];
        in_flight = 1;
        check(busy_rises == busy_before + 1 && READY === 1'b0
              && captured() === {address[4:1], address[0], data, speed, write, !write},
              $sformatf("%s: taken with READY high, BUSY set, READY low, inputs captured", name));
      end else begin
        early_refused[kind]++;
        check(period < 10.0 - 1e-6 && captured() === held && busy_rises == busy_before
              && n_pre_up == pre_up_before && t_ready_up != t_clk,
              $sformatf("%s of word %0d: refused with READY low, nothing captured, BUSY and PRE_N unchanged",
                        name, A));
      end
      #(period / 2 - 0.01) CLK = 0;
    end
    rules_waived = 0;
  endtask

  // Run the cases
  initial begin
    int wlen_before, rwlen_before, taken = 0, refused = 0, wake_ps;
    logic [7:0] pattern;

    void'($value$plusargs("view=%s", view));
    $display("seq_tb: %s view", view);
    foreach (expected[i]) expected[i] = 'x;

    $display("seq_tb: reset from an unknown state");
    #1 RST_N = 0;
    #20 count_unknown("after 20 ns of reset");
    check(dut.HDR === 1'b0 && dut.PRE_N === 1'b0 && dut.WLEN === 1'b0 && dut.RWLEN === 1'b0
          && dut.WREN === 1'b0 && dut.RD === 1'b0 && READY === 1'b0,
          "reset: HDR, PRE_N, WLEN, RWLEN, WREN, RD and READY low");
    check(dut.CLAMP === 1'b1 && dut.RCLAMP === 1'b1 && dut.ISO === 1'b1, "reset: CLAMP, RCLAMP and ISO high");
    ignored_edge("with EN high while RST_N is low", 1);

    $display("seq_tb: wake-up after reset");
    wlen_before = wlen_pulses;
    rwlen_before = rwlen_pulses;
    RST_N = 1;
    wait_ready("after reset");
    check(wlen_pulses == wlen_before && rwlen_pulses == rwlen_before + 1,
          $sformatf("wake-up after reset runs one replica-only cycle (%0d RWLEN, %0d WLEN)",
                    rwlen_pulses - rwlen_before, wlen_pulses - wlen_before));
    count_unknown("after the wake-up from reset");
    q_watch = 1;
    q_expected = Q;

    $display("seq_tb: first access after reset");
    first_access("after reset", 1, 5'd0, 8'h96, 0);

    $display("seq_tb: writes of every word");
    for (int address = 1; address < 32; address++)
      access(1, address, 8'(address * 37) ^ 8'h5a, 0);

    $display("seq_tb: fast reads of every word");
    for (int address = 0; address < 32; address++) access(0, address, 'x, 0);

    $display("seq_tb: slow reads of every word");
    for (int address = 31; address >= 0; address--) access(0, address, 'x, 1);

    $display("seq_tb: read after write of the same word, both speeds");
    for (int address = 0; address < 32; address += 5) begin
      pattern = ~expected[address];
      access(1, address, pattern, 0);
      access(0, address, 'x, address % 2);
    end

    $display("seq_tb: writes keep Q");
    access(0, 5'd7, 'x, 0);
    access(1, 5'd8, ~Q, 0);
    access(1, 5'd7, ~Q, 1);
    access(0, 5'd8, 'x, 1);

    $display("seq_tb: edges that must be ignored");
    ignored_edge("with EN low", 0);

    $display("seq_tb: sleep from idle and wake-up");
    #5 enter_sleep("sleep from idle");
    ignored_edge("with EN high in sleep", 1);
    #40 wake("wake-up from idle");
    first_access("after the wake-up from idle", 0, 5'd13, 'x, 0);

    $display("seq_tb: edge during the wake-up");
    #5 enter_sleep("sleep before the wake-up with an edge");
    #20 wake("wake-up with an edge", 0.0);
    first_access("after the wake-up with an edge", 1, 5'd21, 8'h3c, 1);

    $display("seq_tb: reset released with SLEEP high");
    #5 SLEEP = 1;
    #20 RST_N = 0;
    #10 RST_N = 1;
    #30 check(dut.HDR === 1'b1 && READY === 1'b0 && dut.CLAMP === 1'b1 && dut.WLEN === 1'b0,
              "reset released with SLEEP high stays asleep with HDR high");
    wake("wake-up after a reset in sleep");
    first_access("after a reset in sleep", 0, 5'd21, 'x, 0);

    $display("seq_tb: SLEEP swept around a read's CLK edge");
    for (int offset_ps = -1000; offset_ps <= 1000; offset_ps += 20) sleep_case(0, offset_ps);

    $display("seq_tb: SLEEP swept around a write's CLK edge");
    for (int offset_ps = -1000; offset_ps <= 1000; offset_ps += 20) sleep_case(1, offset_ps);

    $display("seq_tb: SLEEP, RST_N and CLK at every 50 ps of a wake-up");
    #5 enter_sleep("sleep before the reference wake-up");
    #20 wake("reference wake-up");
    wake_ps = $rtoi((t_ready_up - t_sleep_down) * 1000.0);
    first_access("after the reference wake-up", 0, 5'd2, 'x, 0);
    for (int offset_ps = 0; offset_ps <= wake_ps + 50; offset_ps += 50) begin
      if (offset_ps > 0) wake_sleep_case(offset_ps);
      wake_reset_case(offset_ps);
      if (offset_ps + 150 <= wake_ps) wake_edge_case(offset_ps);
    end
    foreach (wake_cases[input_index])
      check(wake_cases[input_index] >= 20, $sformatf("wake-up of %0d ps swept by %s in %0d cases", wake_ps,
                                                     wake_case_inputs[input_index], wake_cases[input_index]));

    $display("seq_tb: CLK edges from 10 ns down to 1 ns apart");
    #10;
    for (int step = 0; step <= 18; step++) begin
      early_edges(10.0 - 0.5 * step, 24);
      #10;
    end
    foreach (early_kinds[kind]) begin
      check(early_taken[kind] > 0 && early_refused[kind] > 0,
            $sformatf("early edges: %0d %s edges taken and %0d refused", early_taken[kind],
                      early_kinds[kind], early_refused[kind]));
      taken += early_taken[kind];
      refused += early_refused[kind];
    end
    $display("seq_tb: early edges, %0d taken and %0d refused", taken, refused);

    $display("seq_tb: reads of every word at the end");
    for (int address = 0; address < 32; address++) access(0, address, 'x, address % 2);

    check(rule_breaks == 0, $sformatf("stimulus kept the pin rules (%0d breaks)", rule_breaks));
    $display("seq_tb: %s view, %0d passed, %0d failed", view, passed, failures);
    $display("failures_%s = %0d", view, failures);
    $display("unknown_outputs_%s = %0d", view, unknown_outputs);
    $finish;
  end

  // Stop a hung run
  initial begin
    #200000;
    $display("%10.3f ns  FAIL  time-out", $realtime);
    $fatal(1, "seq_tb timed out");
  end

endmodule
