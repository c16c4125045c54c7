// Fusarow sequencer

module sequencer (
    input  logic       CLK,
    input  logic       EN,
    input  logic       WE,
    input  logic       SPEED,
    input  logic       SLEEP,
    input  logic       RST_N,
    input  logic [4:0] A,
    input  logic [7:0] D,
    input  logic       DONE,
    input  logic       RWLOFF,
    input  logic       PWR_OK,
    output logic [3:0] ROW,
    output logic       CSEL,
    output logic [7:0] DIN,
    output logic       PRE_N,
    output logic       WLEN,
    output logic       RWLEN,
    output logic       WREN,
    output logic       RD,
    output logic       SPD,
    output logic       HDR,
    output logic       CLAMP,
    output logic       RCLAMP,
    output logic       ISO,
    output logic       READY
);

  logic accept, accept_drive, busy, busy_rst_n, data_rst_n, we_q, rd_q, active;
  logic iso_in, iso_in_n, done_i, rwloff_i, rwloff_pre, wake_tail;
  logic awake, asleep, wake_busy, wake_done, wake_set, wake_run;
  logic sleep_late, sleep_go, wake_start, wake_seen, wake_end, wake_go, idle, sleep_n, wake_open;
  logic awake_rst_n, wake_busy_rst_n, wake_done_rst_n;
  logic [5:0] sleep_tap;

  // Isolate DONE and RWLOFF
  // VDDP floats in sleep, so each forcing input cuts the series stack of its gate and a mid-rail input draws no current.
  // Keep these two cells as placed here, since a restructured gate would lose that property.
  (* keep *) sg13g2_and2_1 u_iso_done   (.X(done_i),   .A(DONE),   .B(iso_in_n));
  (* keep *) sg13g2_or2_1  u_iso_rwloff (.X(rwloff_i), .A(RWLOFF), .B(iso_in));

  // Release precharge at the end of the wake cycle without waiting for RWLOFF
  // Every array word line is still clamped then, so precharge meets only the replica cells.
  (* keep *) sg13g2_or3_1  u_iso_pre    (.X(rwloff_pre), .A(RWLOFF), .B(iso_in), .C(wake_tail));

  // Accept an access
  // READY rises without a clock, so EN must stay low after SLEEP rises or while RST_N is low
  // until READY has been high for a setup time before CLK.
  // READY also stays low while an access is in flight, from BUSY rising until DONE falls, so an
  // early edge captures nothing and the user sees that it was refused.
  assign idle    = (awake | wake_end) & RST_N & ~busy & ~done_i;
  assign sleep_n = ~SLEEP;
  assign READY   = sleep_n & idle;

  // Gate EN and SLEEP last
  // EN and SLEEP have the least setup of the inputs, so both meet the other READY terms in one
  // kept gate ahead of the buffer. Left to synthesis, those terms were folded into deeper gates
  // on the EN and SLEEP paths, which missed setup at the slow corner.
  (* keep *) sg13g2_and3_1 u_accept_en (.X(accept), .A(EN), .B(sleep_n), .C(idle));

  // Drive the capture enables
  // Sixteen capture muxes load one gate too heavily at ss, where EN rising 1 ns before CLK
  // then missed the address, so a kit buffer drives them.
  (* keep *) sg13g2_buf_4 u_accept (.X(accept_drive), .A(accept));

  // Set BUSY on an accepted edge
  assign busy_rst_n = RST_N & ~done_i;

  always_ff @(posedge CLK or negedge busy_rst_n)
    if (!busy_rst_n) busy <= 1'b0;
    else if (accept_drive) busy <= 1'b1;

  // Capture the access type
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      we_q <= 1'b0;
      rd_q <= 1'b0;
    end else if (accept_drive) begin
      we_q <= WE;
      rd_q <= ~WE;
    end

  // Capture address, data and speed
  // Clear them only once WLEN is low, so a reset during a write cannot pulse row 0.
  assign data_rst_n = RST_N | WLEN;

  always_ff @(posedge CLK or negedge data_rst_n)
    if (!data_rst_n) begin
      ROW  <= '0;
      CSEL <= 1'b0;
      DIN  <= '0;
      SPD  <= 1'b0;
    end else if (accept_drive) begin
      ROW  <= A[4:1];
      CSEL <= A[0];
      DIN  <= D;
      SPD  <= SPEED;
    end

  // Order precharge and word lines
  // These gates are placed by hand so that WLEN, RWLEN, WREN and RD all wait for the PRE_N pin itself.
  (* keep *) sg13g2_or3_1    u_active (.X(active), .A(busy),   .B(wake_set), .C(wake_run));
  (* keep *) sg13g2_nand2b_2 u_pre_n  (.Y(PRE_N),  .A_N(active), .B(rwloff_pre));
  (* keep *) sg13g2_and2_2   u_wlen   (.X(WLEN),   .A(busy),   .B(PRE_N));
  (* keep *) sg13g2_and2_1   u_rwlen  (.X(RWLEN),  .A(active), .B(PRE_N));
  (* keep *) sg13g2_and3_1   u_wren   (.X(WREN),   .A(busy),   .B(PRE_N), .C(we_q));
  (* keep *) sg13g2_and3_1   u_rd     (.X(RD),     .A(PRE_N),  .B(rd_q),  .C(awake));

  // Delay SLEEP for the sleep entry
  // Five delay gates give more than 1.2 ns at the fast corner, so an access accepted just before SLEEP
  // has set BUSY before the idle test is made.
  assign sleep_tap[0] = SLEEP;

  for (genvar i = 0; i < 5; i++) begin : g_sleep_delay
    (* keep *) sg13g2_dlygate4sd3_1 u_delay (.X(sleep_tap[i+1]), .A(sleep_tap[i]));
  end

  assign sleep_late = sleep_tap[5];

  // Detect the end of activity
  assign sleep_go   = SLEEP & sleep_late & ~busy & rwloff_i & ~PRE_N & ~done_i;
  assign wake_start = asleep & ~SLEEP & PWR_OK & RST_N & ~wake_done & ~done_i;
  assign wake_seen  = wake_busy & done_i;
  assign wake_end   = wake_done & rwloff_i & ~PRE_N & ~done_i;
  assign wake_go    = ~SLEEP & wake_end;

  // Hold the sleep state
  // Each latch has D tied high and its set term on GATE, and the kit latch lets RESET_B win,
  // so reset and sleep entry override a pending set.
  assign awake_rst_n     = RST_N & ~sleep_go;
  assign wake_busy_rst_n = RST_N & ~wake_done;
  assign wake_done_rst_n = RST_N & ~sleep_go;

  (* keep *) sg13g2_dlhrq_1 u_awake     (.Q(awake),     .D(1'b1), .GATE(wake_go),    .RESET_B(awake_rst_n));
  (* keep *) sg13g2_dlhrq_1 u_wake_busy (.Q(wake_busy), .D(1'b1), .GATE(wake_start), .RESET_B(wake_busy_rst_n));
  (* keep *) sg13g2_dlhrq_1 u_wake_done (.Q(wake_done), .D(1'b1), .GATE(wake_seen),  .RESET_B(wake_done_rst_n));

  assign asleep = ~awake;
  assign wake_tail = wake_done & asleep;

  // Shorten the wake cycle
  // The set and end terms reach ACTIVE and READY directly, ahead of the latches that hold them.
  // DONE ends the replica-only cycle at once. WAKE_DONE resets the cycle's latch and also gates the
  // release of precharge, so the latch is reset before DONE can fall and the cycle cannot restart.
  assign wake_set = wake_start;
  assign wake_run = wake_busy & ~done_i;

  // Drive clamps, isolation and header
  // ISOIN and RCLAMP drop as soon as PWR_OK is high, ahead of the replica-only cycle.
  // SLEEP does not raise them again once a wake cycle has started. That cycle runs on, its DONE is
  // seen and RWLOFF shows RWL low before sleep entry resets WAKE_DONE, and only then do RCLAMP and
  // the isolation rise. Isolating DONE mid-cycle would hold the cycle open for the whole sleep.
  // HDR waits for the sleep-entry condition and the isolation, so it never turns the header off
  // during a wake-up cycle.
  assign wake_open = wake_busy | wake_done;
  assign iso_in    = asleep & ((SLEEP & ~wake_open) | ~PWR_OK | ~RST_N);
  assign iso_in_n  = ~iso_in;
  assign RCLAMP    = iso_in;
  assign CLAMP     = asleep;
  assign ISO       = asleep;
  assign HDR       = sleep_go & iso_in & RST_N;

endmodule
