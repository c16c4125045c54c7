// Fusarow model run
`timescale 1ns / 1ps

module model_tb;
  import fusarow_model::*;

  logic CLK = 0, EN = 0, WE = 0, SPEED = 0, SLEEP = 0, RST_N = 1'bx;
  logic [4:0] A = '0;
  logic [7:0] D = '0;
  wire  [7:0] Q;
  wire READY;
  real VDD = 1.2, VDDA = 1.2, VSS = 0.0;

  fusarow dut (
      .CLK(CLK), .EN(EN), .WE(WE), .SPEED(SPEED), .SLEEP(SLEEP), .RST_N(RST_N),
      .A0(A[0]), .A1(A[1]), .A2(A[2]), .A3(A[3]), .A4(A[4]),
      .D0(D[0]), .D1(D[1]), .D2(D[2]), .D3(D[3]), .D4(D[4]), .D5(D[5]), .D6(D[6]), .D7(D[7]),
      .Q0(Q[0]), .Q1(Q[1]), .Q2(Q[2]), .Q3(Q[3]), .Q4(Q[4]), .Q5(Q[5]), .Q6(Q[6]), .Q7(Q[7]),
      .READY(READY), .VDD(VDD), .VDDA(VDDA), .VSS(VSS)
  );

  int errors = 0;
  real t_edge, t_q, access[2], t_sleep_fall, t_ready, t_ready_rise, ready_after_read;
  string records;

  // Clock one access and time Q
  task automatic access_once(input bit write, input bit slow, input logic [4:0] address,
                             input logic [7:0] data);
    @(negedge CLK);
    EN = 1;
    WE = write;
    SPEED = slow;
    A = address;
    D = data;
    @(posedge CLK);
    t_edge = $realtime;
    #1 EN = 0;
    if (!write) begin
      @(Q or posedge CLK);
      t_q = $realtime;
      if (Q !== data) begin
        errors++;
        $display("model_tb: read of word %0d gave %h, expected %h", address, Q, data);
      end
      access[slow] = t_q - t_edge;
    end
  endtask

  always #5 CLK = ~CLK;

  always @(posedge READY) t_ready_rise = $realtime;

  initial begin
    int fd;

    // Reset and wake from a collapsed VDDP
    #0.1 RST_N = 0;
    #2 RST_N = 1;
    wait (READY === 1'b1);
    $display("model_tb: READY after reset at %.3f ns", $realtime);

    // Write a word, then read it at each speed
    // The second read holds the inverse, so that every Q bit toggles.
    access_once(1, 0, 5'd31, 8'h5a);
    access_once(1, 0, 5'd30, 8'ha5);
    access_once(0, 0, 5'd31, 8'h5a);
    access_once(0, 0, 5'd30, 8'ha5);

    // Time READY's return after the fast read
    wait (READY === 1'b1);
    #0.001 ready_after_read = t_ready_rise - t_edge;
    access_once(0, 1, 5'd31, 8'h5a);
    access_once(0, 1, 5'd30, 8'ha5);

    // Sleep, then time the wake-up to READY
    @(negedge CLK);
    SLEEP = 1;
    #200 SLEEP = 0;
    t_sleep_fall = $realtime;
    wait (READY === 1'b1);
    t_ready = $realtime - t_sleep_fall;
    access_once(0, 0, 5'd31, 8'h5a);

    // Print the figures
    $display("model_errors = %0d", errors);
    $display("access_fast_model_ns = %.4f", access[0]);
    $display("access_slow_model_ns = %.4f", access[1]);
    $display("access_fast_equation_ns = %.4f", dut.access_time(0));
    $display("access_slow_equation_ns = %.4f", dut.access_time(1));
    $display("ready_model_ns = %.4f", t_ready);
    $display("ready_after_read_ns = %.4f", ready_after_read);
    $display("ready_equation_ns = %.4f", dut.ready_time(dut.temp));
    $display("wake_model_ns = %.4f", dut.ready_time(dut.temp) + 1.0 + dut.access_time(0));
    $display("ready_model_ns_m40 = %.4f", dut.ready_time(-40.0));
    $display("ready_model_ns_27 = %.4f", dut.ready_time(27.0));
    $display("ready_model_ns_85 = %.4f", dut.ready_time(85.0));
    $display("sleep_model_ua_m40 = %.5f", dut.sleep_current(-40.0));
    $display("sleep_model_ua_27 = %.5f", dut.sleep_current(27.0));
    $display("sleep_model_ua_85 = %.5f", dut.sleep_current(85.0));

    // Write the long records
    if ($value$plusargs("records=%s", records)) begin
      fd = $fopen({records, "/sleep_current.csv"}, "w");
      $fdisplay(fd, "temp_c,i_sleep_ua");
      for (int t = -40; t <= 85; t += 5) $fdisplay(fd, "%0d,%.5f", t, dut.sleep_current(t));
      $fclose(fd);
      fd = $fopen({records, "/wake_vs_vddp.csv"}, "w");
      $fdisplay(fd, "vddp_start_frac,ready_ns");
      for (int v = 0; v <= 60; v += 5)
        $fdisplay(fd, "%.2f,%.4f", v / 100.0,
                  dut.ready_time(dut.temp) - delay_at(dut.t_vddp_ramp[0], dut.t_vddp_ramp[1], dut.t_vddp_ramp[2], dut.temp)
                  + ramp_from_ns(delay_at(dut.t_vddp_ramp[0], dut.t_vddp_ramp[1], dut.t_vddp_ramp[2], dut.temp),
                                 dut.pwr_ok_trip, v / 100.0));
      $fclose(fd);
      $display("model_tb: records written to %s", records);
    end
    $finish;
  end

  // Stop a run that hangs
  initial begin
    #5000;
    $display("model_tb: time-out at 5000 ns");
    $fatal(1);
  end

endmodule
