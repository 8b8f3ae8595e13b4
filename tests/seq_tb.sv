// Self-checking testbench of raivel_seq with a behavioural comparator
`timescale 1ns / 1ps

module seq_tb;

  logic       CLK = 1'b0;
  logic       RST_N = 1'b1;
  logic       FIRE = 1'b0;
  logic [5:0] CODE = 6'd63;
  logic [8:0] TCATH = 9'd350;
  logic [7:0] TWAKE = 8'd20;
  logic       CMP = 1'b0;
  logic       EN, CATH, ANOD, SHORT, RST, SAMPLE, CMP_EN, CHG_EN, BUSY, TOUT;
  logic [5:0] B;

  int failures = 0;
  int cath_cycles, anod_cycles, trip_after;
  int cmp_stuck;

  raivel_seq dut (.*);

  always #50 CLK = ~CLK;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  // comparator model: trips a set number of strobes into the anodic phase,
  // forced low while CMP_EN is low, or stuck high when asked
  int strobes;
  always @(posedge CLK) begin
    if (!CMP_EN) begin
      CMP <= cmp_stuck;
      strobes <= 0;
    end else begin
      if (ANOD) strobes <= strobes + 1;
      CMP <= cmp_stuck || (ANOD && strobes + 1 >= trip_after);
    end
  end

  // phase widths in cycles
  always @(posedge CLK) begin
    if (CATH) cath_cycles++;
    if (ANOD) anod_cycles++;
  end

  // never both bridge diagonals, never bridge and short together
  always @(posedge CLK) begin
    check(!(CATH && ANOD), "both diagonals on");
    check(!((CATH || ANOD) && SHORT), "bridge on with the short closed");
  end

  task automatic fire_pulse();
    cath_cycles = 0;
    anod_cycles = 0;
    @(negedge CLK) FIRE = 1'b1;
    repeat (4) @(negedge CLK);
    FIRE = 1'b0;
  endtask

  task automatic wait_idle();
    int guard = 0;
    @(posedge BUSY);
    while (BUSY && guard < 5000) begin
      @(posedge CLK);
      guard++;
    end
    check(!BUSY, "pulse never ended");
  endtask

  initial begin
    cmp_stuck = 0;
    trip_after = 300;
    #1 RST_N = 1'b0;
    #1;
    check(SHORT === 1'b1 && CATH === 1'b0 && ANOD === 1'b0, "short held in reset");
    repeat (3) @(negedge CLK);
    RST_N = 1'b1;
    repeat (3) @(negedge CLK);
    check(SHORT === 1'b1 && EN === 1'b0 && CHG_EN === 1'b1, "idle outputs");

    // normal pulse, comparator trips after 300 anodic strobes
    fire_pulse();
    wait_idle();
    check(cath_cycles == 350, $sformatf("cathodic width %0d", cath_cycles));
    check(anod_cycles >= 300 && anod_cycles <= 302, $sformatf("anodic width %0d", anod_cycles));
    check(!TOUT, "no timeout on a normal pulse");
    check(SHORT === 1'b1, "short held after the pulse");

    // CMP high on anodic entry must not end the phase
    cmp_stuck = 1;
    fire_pulse();
    wait_idle();
    check(anod_cycles >= 2, $sformatf("stale decision ended the anodic phase after %0d", anod_cycles));
    cmp_stuck = 0;

    // comparator that never trips
    trip_after = 100000;
    TCATH = 9'd40;
    fire_pulse();
    wait_idle();
    check(cath_cycles == 40, $sformatf("cathodic width %0d", cath_cycles));
    check(anod_cycles == 50, $sformatf("timeout width %0d", anod_cycles));
    check(TOUT === 1'b1, "timeout flagged");

    // clamp at 400
    trip_after = 10;
    TCATH = 9'd511;
    fire_pulse();
    wait_idle();
    check(cath_cycles == 400, $sformatf("clamped width %0d", cath_cycles));

    // settings changed in mid-pulse are ignored
    TCATH = 9'd60;
    CODE = 6'd63;
    trip_after = 100000;
    fire_pulse();
    repeat (40) @(posedge CLK);
    CODE = 6'd8;
    TCATH = 9'd10;
    TWAKE = 8'd5;
    @(posedge ANOD);
    check(B == 6'd63, "code held through the pulse");
    wait_idle();
    check(cath_cycles == 60, $sformatf("width changed in mid-pulse: %0d", cath_cycles));
    check(anod_cycles == 75, $sformatf("timeout changed in mid-pulse: %0d", anod_cycles));

    // reset in mid-pulse closes the short at once
    fire_pulse();
    @(posedge CATH);
    repeat (5) @(posedge CLK);
    #10 RST_N = 1'b0;
    #1 check(SHORT === 1'b1 && !CATH && !ANOD && !EN, "reset in mid-pulse");
    repeat (3) @(negedge CLK);
    RST_N = 1'b1;

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
