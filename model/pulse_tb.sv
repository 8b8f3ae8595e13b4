// Real-time pulse train: the sequencer driving the model, residual on C_DL
`timescale 1ns / 1ps

module pulse_tb;

  logic       CLK = 1'b0;
  logic       RST_N = 1'b0;
  logic       FIRE = 1'b0;
  logic [5:0] CODE = 6'd63;
  logic [8:0] TCATH = 9'd350;
  logic [7:0] TWAKE = 8'd20;
  logic [4:0] TSKIP = 5'd0;
  logic [4:0] TRIM = 5'd16;
  logic       EN, CATH, ANOD, SHORT, RST, SAMPLE, CMP_EN, CHG_EN, BUSY, TOUT, CMP;
  logic [5:0] B;

  raivel_seq sequencer (
      .CLK, .RST_N, .FIRE, .CODE, .TCATH, .TWAKE, .TSKIP, .CMP,
      .EN, .B, .CATH, .ANOD, .SHORT, .RST, .SAMPLE, .CMP_EN, .CHG_EN, .BUSY, .TOUT
  );

  raivel_model dut (
      .CLK, .TRIM, .EN, .B, .CATH, .ANOD, .SHORT, .RST, .SAMPLE, .CMP_EN, .CHG_EN, .CMP
  );

  // 1 MHz clock, stopped between pulses to save run time. In IDLE only the
  // short acts, and the model integrates it exactly over the gap.
  logic clock_on = 1'b1;

  always begin
    wait (clock_on);
    #500 CLK = ~CLK;
  end

  int  pulses = 1;
  real period_us = 5000.0;
  int  trim_code = 16;
  int  tskip = -1;

  // The SoC's setting for C_S's coefficient k: |k| times the droop of one
  // LSB over one clock period (11.1 uA x 1 us / 1 uF) times CODE x TCATH^2,
  // rounded
  localparam real DROOP_STEP = 11.111e-6;

  function automatic int tskip_for(input real k);
    real cycles;
    cycles = (k < 0.0 ? -k : k) * DROOP_STEP * real'(CODE) * real'(TCATH) * real'(TCATH);
    return (cycles > 31.0) ? 31 : int'(cycles);
  endfunction

  int  fired = 0;
  int  timeouts = 0;
  real vdl_start, vdl_end, first_residual, t_cath, t_anod, anod_cycles, t_short, t_read;
  real first_ratio;

  always @(posedge CATH) begin
    vdl_start = dut.v_dl;
    t_cath = $realtime;
  end

  always @(posedge ANOD) t_anod = $realtime;

  always @(negedge ANOD) begin
    vdl_end = dut.v_dl;
    anod_cycles = ($realtime - t_anod) / 1000.0;
    if (fired == 1) first_residual = vdl_end - vdl_start;
  end

  always @(posedge SHORT) t_short = $realtime;

  always @(posedge TOUT) timeouts++;

  initial begin
    void'($value$plusargs("pulses=%d", pulses));
    void'($value$plusargs("period_us=%f", period_us));
    void'($value$plusargs("trim=%d", trim_code));
    void'($value$plusargs("tskip=%d", tskip));
    TRIM = trim_code[4:0];

    #2000 RST_N = 1'b1;

    // from the model's parameters, read by now
    TSKIP = 5'(tskip >= 0 ? tskip : tskip_for(dut.c_s_coefficient));

    // FIRE on a fixed schedule, the first at 10 us
    for (int n = 0; n < pulses; n++) begin
      #(10000.0 + n * period_us * 1000.0 - 5000.0 - $realtime);
      clock_on = 1'b1;
      #5000;
      @(negedge CLK) FIRE = 1'b1;
      fired++;
      repeat (4) @(negedge CLK);
      FIRE = 1'b0;
      wait (BUSY);
      wait (!BUSY);
      if (fired == 1) first_ratio = dut.q_anodic / dut.q_cathodic;
      repeat (4) @(negedge CLK);
      clock_on = 1'b0;
    end

    // up to the next FIRE time, with a few clock events to bring the model up to date
    #(10000.0 + pulses * period_us * 1000.0 - 5000.0 - $realtime);
    clock_on = 1'b1;
    repeat (2) @(posedge CLK);
    t_read = $realtime;
    #1;

    $display("pulses = %0d", fired);
    $display("tskip = %0d", TSKIP);
    $display("charge_ratio_first = %0.6f", first_ratio);
    $display("timeouts = %0d", timeouts);
    $display("anodic_cycles_last = %0.1f", anod_cycles);
    $display("residual_first_mv = %0.6f", 1000.0 * first_residual);
    $display("residual_last_mv = %0.6f", 1000.0 * (vdl_end - vdl_start));
    $display("vdl_last_start_mv = %0.6f", 1000.0 * vdl_start);
    $display("vdl_last_end_mv = %0.6f", 1000.0 * vdl_end);
    $display("short_held_us = %0.6f", (t_read - t_short) / 1000.0);
    $display("vdl_after_train_mv = %0.6f", 1000.0 * dut.v_dl);
    $display("vcs_end_v = %0.6f", dut.v_cs);
    $finish;
  end

endmodule
