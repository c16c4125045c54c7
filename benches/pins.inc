* Fusarow input sources, shaped by sequence.ctl before the run

* reset released at 2 ns, 100 ps edges
VINrst_n rst_n_src 0 PWL(0 0 2n 0 2.1n {vdd})

* every other pin starts low; sequence.ctl writes its waveform
VINclk clk_src 0 PWL(0 0)
VINen en_src 0 PWL(0 0)
VINwe we_src 0 PWL(0 0)
VINspeed speed_src 0 PWL(0 0)
VINsleep sleep_src 0 PWL(0 0)
VINa0 a0_src 0 PWL(0 0)
VINa1 a1_src 0 PWL(0 0)
VINa2 a2_src 0 PWL(0 0)
VINa3 a3_src 0 PWL(0 0)
VINa4 a4_src 0 PWL(0 0)
VINd0 d0_src 0 PWL(0 0)
VINd1 d1_src 0 PWL(0 0)
VINd2 d2_src 0 PWL(0 0)
VINd3 d3_src 0 PWL(0 0)
VINd4 d4_src 0 PWL(0 0)
VINd5 d5_src 0 PWL(0 0)
VINd6 d6_src 0 PWL(0 0)
VINd7 d7_src 0 PWL(0 0)
