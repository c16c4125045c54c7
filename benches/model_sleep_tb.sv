// Fusarow model sleep current
`timescale 1ns / 1ps

module model_sleep_tb;
  import fusarow_model::*;

  string file, suffix[3];
  real temp, leakage[7][3];
  real at_temp[7];

  // Sum the block leakage at one temperature
  function automatic real sleep_at(input real at);
    for (int block = 0; block < 7; block++)
      at_temp[block] = leak_at(leakage[block][0], leakage[block][1], leakage[block][2], at);
    return sleep_ua(at_temp[0], at_temp[1], at_temp[2], at_temp[3], at_temp[4], at_temp[5], at_temp[6]);
  endfunction

  initial begin
    string names[7];

    if (!$value$plusargs("params=%s", file)) begin
      $display("model_sleep_tb: no parameter file (+params=FILE)");
      $fatal(1);
    end
    if (!$value$plusargs("temp=%f", temp)) begin
      $display("model_sleep_tb: no temperature (+temp=T)");
      $fatal(1);
    end

    // Read the block leakage in the order of sleep_ua
    names[0] = "i_cell_ua";
    names[1] = "i_replica_ua";
    names[2] = "i_powergate_ua";
    names[3] = "i_sequencer_ua";
    names[4] = "i_senseamp_ua";
    names[5] = "i_colio_ua";
    names[6] = "i_rowdec_ua";
    suffix[0] = "m40";
    suffix[1] = "27";
    suffix[2] = "85";
    for (int block = 0; block < 7; block++)
      for (int i = 0; i < 3; i++) leakage[block][i] = read_parameter(file, {names[block], "_", suffix[i]});

    // Print the figures
    $display("sleep_model_ua_m40 = %.5f", sleep_at(-40.0));
    $display("sleep_model_ua_27 = %.5f", sleep_at(27.0));
    $display("sleep_model_ua_85 = %.5f", sleep_at(85.0));
    $display("sleep_model_ua = %.5f", sleep_at(temp));
    $finish;
  end

endmodule
