// Model arithmetic tests
`timescale 1ns / 1ps

module model_unit_tb;
  import fusarow_model::*;

  int failed = 0;

  task automatic expect_near(input string what, input real got, input real want);
    if (got > want * 1.0001 + 1e-12 || got < want * 0.9999 - 1e-12) begin
      failed++;
      $display("FAIL %s: %g, expected %g", what, got, want);
    end else $display("pass %s: %g", what, got);
  endtask

  initial begin
    string file;

    // Sum a stage list with unequal stages
    expect_near("access stage sum", access_ns(0.5, 0.4, 0.6, 0.7, 0.3, 0.2), 2.7);

    // Fit delays linearly, exact at the three points and between them
    expect_near("delay at -40", delay_at(3.0, 2.0, 1.5, -40.0), 3.0);
    expect_near("delay at 85", delay_at(3.0, 2.0, 1.5, 85.0), 1.5);
    expect_near("delay at 56", delay_at(3.0, 2.0, 1.5, 56.0), 1.75);
    expect_near("delay at -6.5", delay_at(3.0, 2.0, 1.5, -6.5), 2.5);

    // Fit leakage on a log scale: an exponential of 0.05 per kelvin is exact
    expect_near("leakage at 0", leak_at($exp(0.05 * -40.0), $exp(0.05 * 27.0), $exp(0.05 * 85.0), 0.0), 1.0);
    expect_near("leakage at 60", leak_at($exp(0.05 * -40.0), $exp(0.05 * 27.0), $exp(0.05 * 85.0), 60.0),
                $exp(3.0));

    // Wake-up steps and a ramp from a partly charged VDDP
    expect_near("ready sum", ready_ns(0.2, 2.5, 1.5, 0.6), 4.8);
    expect_near("ramp from collapsed", ramp_from_ns(2.0, 0.75, 0.0), 2.0);
    expect_near("ramp from half", ramp_from_ns(2.0, 0.75, 0.5), 1.0);
    expect_near("ramp above trip", ramp_from_ns(2.0, 0.75, 0.8), 0.0);

    // Weigh each block's leakage by its count
    expect_near("sleep sum", sleep_ua(0.001, 0.01, 0.1, 0.2, 0.002, 0.003, 0.004), 0.256 + 0.314 + 0.016 + 0.024);

    // Read a parameter from a file, if one is named
    if ($value$plusargs("params=%s", file))
      expect_near("read parameter", read_parameter(file, "t_wl_sae_slow_ns"), 1.4);

    $display("failed = %0d", failed);
    $finish;
  end

endmodule
