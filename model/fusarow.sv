// Fusarow real-number model
`timescale 1ns / 1ps

package fusarow_model;

  localparam int CELLS = 256;
  localparam int BITS = 8;

  // Access time
  // One stage list per speed, in the order of the access sequence.
  function automatic real access_ns(input real clk_capture, capture_wlen, wlen_wl, wl_sae,
                                    sae_latch, latch_q);
    return clk_capture + capture_wlen + wlen_wl + wl_sae + sae_latch + latch_q;
  endfunction

  // Temperature fits through -40, 27 and 85 C
  // Delays are interpolated linearly and leakage on a log scale, so an exponential in
  // temperature is exact. Both continue their end segment beyond the range.
  function automatic real delay_at(input real at_m40, at_27, at_85, temp);
    if (temp <= 27.0) return at_27 + (at_27 - at_m40) * (temp - 27.0) / 67.0;
    return at_27 + (at_85 - at_27) * (temp - 27.0) / 58.0;
  endfunction

  function automatic real leak_at(input real at_m40, at_27, at_85, temp);
    if (at_m40 <= 0.0 || at_27 <= 0.0 || at_85 <= 0.0) begin
      $display("fusarow_model: leakage must be positive (%g, %g, %g)", at_m40, at_27, at_85);
      $fatal(1);
    end
    return $exp(delay_at($ln(at_m40), $ln(at_27), $ln(at_85), temp));
  endfunction

  // Wake-up time to READY
  function automatic real ready_ns(input real header_on, vddp_ramp, replica_cycle, handshake);
    return header_on + vddp_ramp + replica_cycle + handshake;
  endfunction

  // VDDP ramp from a partly decayed level
  // The header charges VDDP like an RC, so a ramp from v_start (a fraction of VDD) to the
  // detector's trip takes ln((1 - v_start) / (1 - trip)) time constants.
  function automatic real ramp_from_ns(input real full_ramp, trip, v_start);
    real tau;
    tau = full_ramp / $ln(1.0 / (1.0 - trip));
    if (v_start >= trip) return 0.0;
    return tau * $ln((1.0 - v_start) / (1.0 - trip));
  endfunction

  // Read one parameter
  // Every line of the file must be a comment or name = value, and the name must appear exactly once,
  // so a garbled or stale file stops the run.
  function automatic real read_parameter(input string file, input string name);
    string line, key, equals;
    int fd, count, found;
    real value, result;
    fd = $fopen(file, "r");
    if (fd == 0) begin
      $display("fusarow_model: cannot open %s", file);
      $fatal(1);
    end
    found = 0;
    while (!$feof(fd)) begin
      if ($fgets(line, fd) == 0) break;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      count = $sscanf(line, "%s %s %f", key, equals, value);
      if (count != 3 || equals != "=") begin
        $display("fusarow_model: unparsed line in %s: %s", file, line);
        $fatal(1);
      end
      if (key == name) begin
        found++;
        result = value;
      end
    end
    $fclose(fd);
    if (found != 1) begin
      $display("fusarow_model: %s appears %0d times in %s", name, found, file);
      $fatal(1);
    end
    return result;
  endfunction

  // Sleep current
  function automatic real sleep_ua(input real per_cell, replica_block, header_block, logic_block,
                                   per_senseamp, per_colio, decoder_block);
    return CELLS * per_cell + replica_block + header_block + logic_block + BITS * per_senseamp
           + BITS * per_colio + decoder_block;
  endfunction

endpackage

// Macro model
// The sequencer view has no gate delays, so the delay from CLK to WLEN at the decoder is applied
// where WLEN enters the behavioural row decoder.
module fusarow (
    input  logic CLK, EN, WE, SPEED, SLEEP, RST_N,
    input  logic A0, A1, A2, A3, A4,
    input  logic D0, D1, D2, D3, D4, D5, D6, D7,
    output logic Q0, Q1, Q2, Q3, Q4, Q5, Q6, Q7,
    output logic READY,
    input  real  VDD, VDDA, VSS
);
  import fusarow_model::*;

  // Parameters from block simulations
  real t_clk_capture, t_capture_wlen, t_wlen_wl, t_wl_sae_fast, t_wl_sae_slow;
  real t_sae_latch, t_latch_q, t_wl_off, t_done_clear, pwr_ok_trip;
  real t_header_on[3], t_vddp_ramp[3], t_replica_cycle[3], t_handshake[3];
  real i_cell[3], i_replica[3], i_powergate[3], i_sequencer[3], i_senseamp[3], i_colio[3];
  real i_rowdec[3];
  real temp, vddp_decay;
  bit  loaded = 0;

  // Read the parameter file
  string suffix[3];

  initial begin
    string file;

    if (!$value$plusargs("params=%s", file)) begin
      $display("fusarow_model: no parameter file (+params=FILE)");
      $fatal(1);
    end
    if (!$value$plusargs("temp=%f", temp)) temp = 27.0;
    if (!$value$plusargs("vddp_decay=%f", vddp_decay)) vddp_decay = 0.0;

    t_clk_capture = read_parameter(file, "t_clk_capture_ns");
    t_capture_wlen = read_parameter(file, "t_capture_wlen_ns");
    t_wlen_wl = read_parameter(file, "t_wlen_wl_ns");
    t_wl_sae_fast = read_parameter(file, "t_wl_sae_fast_ns");
    t_wl_sae_slow = read_parameter(file, "t_wl_sae_slow_ns");
    t_sae_latch = read_parameter(file, "t_sae_latch_ns");
    t_latch_q = read_parameter(file, "t_latch_q_ns");
    t_wl_off = read_parameter(file, "t_wl_off_ns");
    t_done_clear = read_parameter(file, "t_done_clear_ns");
    pwr_ok_trip = read_parameter(file, "pwr_ok_trip");

    suffix[0] = "m40";
    suffix[1] = "27";
    suffix[2] = "85";
    for (int i = 0; i < 3; i++) begin
      t_header_on[i] = read_parameter(file, {"t_header_on_ns_", suffix[i]});
      t_vddp_ramp[i] = read_parameter(file, {"t_vddp_ramp_ns_", suffix[i]});
      t_replica_cycle[i] = read_parameter(file, {"t_replica_cycle_ns_", suffix[i]});
      t_handshake[i] = read_parameter(file, {"t_handshake_ns_", suffix[i]});
      i_cell[i] = read_parameter(file, {"i_cell_ua_", suffix[i]});
      i_replica[i] = read_parameter(file, {"i_replica_ua_", suffix[i]});
      i_powergate[i] = read_parameter(file, {"i_powergate_ua_", suffix[i]});
      i_sequencer[i] = read_parameter(file, {"i_sequencer_ua_", suffix[i]});
      i_senseamp[i] = read_parameter(file, {"i_senseamp_ua_", suffix[i]});
      i_colio[i] = read_parameter(file, {"i_colio_ua_", suffix[i]});
      i_rowdec[i] = read_parameter(file, {"i_rowdec_ua_", suffix[i]});
    end
    check_parameters(file);
    loaded = 1;
  end

  // Refuse parameters that no simulation can give
  task automatic check_parameters(input string file);
    real delays[];
    delays = '{t_clk_capture, t_capture_wlen, t_wlen_wl, t_wl_sae_fast, t_wl_sae_slow, t_sae_latch, t_latch_q,
               t_wl_off, t_done_clear};
    foreach (delays[i])
      if (delays[i] < 0.0) begin
        $display("fusarow_model: access stage %0d is negative (%g ns) in %s", i, delays[i], file);
        $fatal(1);
      end
    for (int i = 0; i < 3; i++)
      if (t_header_on[i] < 0.0 || t_vddp_ramp[i] <= 0.0 || t_replica_cycle[i] < 0.0 || t_handshake[i] < 0.0) begin
        $display("fusarow_model: a wake-up step at %s C is negative in %s", suffix[i], file);
        $fatal(1);
      end
    if (pwr_ok_trip <= 0.0 || pwr_ok_trip >= 1.0) begin
      $display("fusarow_model: pwr_ok_trip %g is not a fraction of VDD in %s", pwr_ok_trip, file);
      $fatal(1);
    end
  endtask

  // Figures at the run's temperature
  function automatic real access_time(input bit slow);
    return access_ns(t_clk_capture, t_capture_wlen, t_wlen_wl, slow ? t_wl_sae_slow : t_wl_sae_fast,
                     t_sae_latch, t_latch_q);
  endfunction

  function automatic real ready_time(input real at_temp);
    return ready_ns(delay_at(t_header_on[0], t_header_on[1], t_header_on[2], at_temp),
                    delay_at(t_vddp_ramp[0], t_vddp_ramp[1], t_vddp_ramp[2], at_temp),
                    delay_at(t_replica_cycle[0], t_replica_cycle[1], t_replica_cycle[2], at_temp),
                    delay_at(t_handshake[0], t_handshake[1], t_handshake[2], at_temp));
  endfunction

  function automatic real sleep_current(input real at_temp);
    return sleep_ua(leak_at(i_cell[0], i_cell[1], i_cell[2], at_temp),
                    leak_at(i_replica[0], i_replica[1], i_replica[2], at_temp),
                    leak_at(i_powergate[0], i_powergate[1], i_powergate[2], at_temp),
                    leak_at(i_sequencer[0], i_sequencer[1], i_sequencer[2], at_temp),
                    leak_at(i_senseamp[0], i_senseamp[1], i_senseamp[2], at_temp),
                    leak_at(i_colio[0], i_colio[1], i_colio[2], at_temp),
                    leak_at(i_rowdec[0], i_rowdec[1], i_rowdec[2], at_temp));
  endfunction

  // Sequencer
  logic [3:0] ROW;
  logic [7:0] DIN;
  logic CSEL, PRE_N, WLEN, RWLEN, WREN, RD, SPD, HDR, CLAMP, RCLAMP, ISO, READY_SEQ;
  logic DONE = 1'b0, RWLOFF = 1'b1, PWR_OK = 1'b0;

  sequencer u_seq (
      .CLK(CLK), .EN(EN), .WE(WE), .SPEED(SPEED), .SLEEP(SLEEP), .RST_N(RST_N),
      .A({A4, A3, A2, A1, A0}), .D({D7, D6, D5, D4, D3, D2, D1, D0}),
      .DONE(DONE), .RWLOFF(RWLOFF), .PWR_OK(PWR_OK),
      .ROW(ROW), .CSEL(CSEL), .DIN(DIN), .PRE_N(PRE_N), .WLEN(WLEN), .RWLEN(RWLEN),
      .WREN(WREN), .RD(RD), .SPD(SPD), .HDR(HDR), .CLAMP(CLAMP), .RCLAMP(RCLAMP), .ISO(ISO),
      .READY(READY_SEQ)
  );

  // Storage, row by column
  logic [15:0] store[16];

  function automatic logic [7:0] word(input int address);
    for (int bit_index = 0; bit_index < 8; bit_index++)
      word[bit_index] = store[address >> 1][2 * bit_index + (address & 1)];
  endfunction

  // Supply of the periphery
  // VDDP charges through the header as an RC and, with the header off, decays with vddp_decay
  // (0 collapses it at once, the worst case for the wake-up).
  real vddp = 0.0, vddp_start = 0.0, vddp_since = 0.0;
  logic header_on = 1'b0;

  function automatic real vddp_now();
    real tau, elapsed;
    elapsed = $realtime - vddp_since;
    if (header_on) begin
      tau = delay_at(t_vddp_ramp[0], t_vddp_ramp[1], t_vddp_ramp[2], temp) / $ln(1.0 / (1.0 - pwr_ok_trip));
      return 1.0 - (1.0 - vddp_start) * $exp(-elapsed / tau);
    end
    if (vddp_decay <= 0.0) return 0.0;
    return vddp_start * $exp(-elapsed / vddp_decay);
  endfunction

  // Switch the header
  initial begin
    wait (loaded);
    forever begin
      if (HDR !== 1'b0) begin
        if (header_on) begin
          vddp_start = vddp_now();
          vddp_since = $realtime;
          header_on = 1'b0;
        end
        PWR_OK <= 1'b0;
      end else if (!header_on) begin
        #(delay_at(t_header_on[0], t_header_on[1], t_header_on[2], temp));
        if (HDR === 1'b0) begin
          vddp_start = vddp_now();
          vddp_since = $realtime;
          header_on = 1'b1;
        end
      end
      @(HDR);
    end
  end

  // Raise PWR_OK at the detector's trip
  always @(posedge header_on) begin
    #(ramp_from_ns(delay_at(t_vddp_ramp[0], t_vddp_ramp[1], t_vddp_ramp[2], temp), pwr_ok_trip,
                   vddp_start));
    if (header_on) PWR_OK <= 1'b1;
  end

  always @(header_on or PWR_OK) vddp = vddp_now() * VDD;

  // Row decoder and word lines
  // During the wake cycle the replica word line follows RWLEN with the replica cycle's own delay,
  // which the block simulation measures from PWR_OK to DONE at each temperature.
  logic [15:0] WL = '0;
  logic RWL = 1'b0, SAE = 1'b0;
  realtime t_wake_done = 0.0;
  event fire;

  always @(posedge RWLEN) begin
    if (ISO) begin
      #(delay_at(t_replica_cycle[0], t_replica_cycle[1], t_replica_cycle[2], temp));
      if (RWLEN) begin
        RWLOFF = 1'b0;
        RWL = 1'b1;
        DONE = 1'b1;
        t_wake_done = $realtime;
      end
    end else begin
      #(t_clk_capture + t_capture_wlen + t_wlen_wl);
      if (RWLEN) begin
        RWLOFF = 1'b0;
        RWL = 1'b1;
        if (WLEN && !CLAMP) begin
          WL[ROW] = 1'b1;
          if (WREN)
            for (int bit_index = 0; bit_index < 8; bit_index++)
              store[ROW][2 * bit_index + CSEL] = DIN[bit_index];
        end
        #(SPD ? t_wl_sae_slow : t_wl_sae_fast);
        if (RWL) ->fire;
      end
    end
  end

  // Fire sense enable and DONE
  logic [7:0] q_next;

  always @(fire) begin
    DONE = 1'b1;
    if (RD) begin
      SAE = 1'b1;
      for (int bit_index = 0; bit_index < 8; bit_index++)
        q_next[bit_index] = store[ROW][2 * bit_index + CSEL];
      if (!ISO) {Q7, Q6, Q5, Q4, Q3, Q2, Q1, Q0} <= #(t_sae_latch + t_latch_q) q_next;
    end
  end

  // End the word line
  always @(negedge RWLEN) begin
    #(t_wl_off);
    WL = '0;
    RWL = 1'b0;
    SAE = 1'b0;
    RWLOFF = 1'b1;
  end

  // Reset the replica detector in precharge
  always @(negedge PRE_N) begin
    #(t_done_clear);
    if (!PRE_N) DONE = 1'b0;
  end

  // Delay READY by the wake-up handshake
  // The handshake is measured from the wake cycle's DONE to READY, and the clearing of DONE and
  // RWLOFF that READY_SEQ waits for is part of it, so READY rises one handshake after that DONE,
  // or with READY_SEQ where that is later. It belongs to the wake-up alone, so a rise while the
  // sequencer is awake (the end of an access) follows READY_SEQ at once.
  real ready_delay;
  bit waking = 1'b1;

  always @(posedge CLAMP) waking = 1'b1;

  always @(READY_SEQ)
    if (READY_SEQ !== 1'b1) READY = 1'b0;
    else if (!waking) READY = 1'b1;
    else begin
      ready_delay = t_wake_done + delay_at(t_handshake[0], t_handshake[1], t_handshake[2], temp) - $realtime;
      #(ready_delay > 0.0 ? ready_delay : 0.0);
      if (READY_SEQ === 1'b1) begin
        READY = 1'b1;
        waking = 1'b0;
      end
    end

  initial begin
    {Q7, Q6, Q5, Q4, Q3, Q2, Q1, Q0} = '0;
    READY = 1'b0;
  end

endmodule
