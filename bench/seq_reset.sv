// Reset test of the sequencer: outputs unknown at a clock edge, from time zero
`timescale 1ns / 1ps

module seq_reset;

  localparam real PERIOD = 1000.0;
  localparam int  OUTPUTS = 12;

  logic       CLK = 1'b0;
  logic       RST_N;
  logic       FIRE;
  logic [5:0] CODE;
  logic [8:0] TCATH;
  logic [7:0] TWAKE;
  logic [4:0] TSKIP;
  logic       CMP;
  logic       EN, CATH, ANOD, SHORT, RST, SAMPLE, CMP_EN, CHG_EN, BUSY, TOUT, EARLY_TRIP;
  logic [5:0] B;

  raivel_seq dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  bit    trace = 0;
  bit    inputs_unknown = 0;
  bit    comparator_on = 0;
  int    unknown_outputs = 0;
  bit    seen [OUTPUTS];
  string names [OUTPUTS] = '{"EN", "B", "CATH", "ANOD", "SHORT", "RST", "SAMPLE", "CMP_EN",
                             "CHG_EN", "BUSY", "TOUT", "EARLY_TRIP"};

  always @(EN, B, CATH, ANOD, SHORT, RST, SAMPLE, CMP_EN, CHG_EN, BUSY, TOUT, EARLY_TRIP)
    if (trace)
      $strobe("trace %0t %b %b %b %b %b %b %b %b %b %b %b early %b", $time, EN, B, CATH, ANOD,
              SHORT, RST, SAMPLE, CMP_EN, CHG_EN, BUSY, TOUT, EARLY_TRIP);

  // Every output at both clock edges, read before the edge's own updates,
  // so each is the level that the analog blocks held up to that edge.
  always @(CLK) begin
    bit unknown [OUTPUTS];
    unknown = '{$isunknown(EN), $isunknown(B), $isunknown(CATH), $isunknown(ANOD),
                $isunknown(SHORT), $isunknown(RST), $isunknown(SAMPLE), $isunknown(CMP_EN),
                $isunknown(CHG_EN), $isunknown(BUSY), $isunknown(TOUT),
                $isunknown(EARLY_TRIP)};
    for (int i = 0; i < OUTPUTS; i++)
      if (unknown[i] && !seen[i]) begin
        seen[i] = 1;
        unknown_outputs++;
        $display("unknown %s at %0d ns", names[i], $time);
      end
  end

  // comparator: trips 30 strobes into the anodic phase, low while disabled,
  // its decision 5 ns after the strobe
  int strobes = 0;
  always @(posedge CLK)
    if (comparator_on) begin
      strobes <= ANOD ? strobes + 1 : 0;
      CMP <= #5 CMP_EN && ANOD && strobes + 1 >= 30;
    end

  task automatic drive_inputs();
    FIRE = 1'b0;
    CODE = 6'd63;
    TCATH = 9'd40;
    TWAKE = 8'd20;
    TSKIP = 5'd3;
    CMP = 1'b0;
    comparator_on = 1;
  endtask

  `include "seq_fire.svh"

  task automatic wait_done();
    repeat (20) @(negedge CLK);
    for (int guard = 0; guard < 1000 && BUSY !== 1'b0; guard++) @(negedge CLK);
    repeat (10) @(negedge CLK);
  endtask

  // reset from time zero, with the inputs driven or unknown until release
  initial begin
    RST_N = 1'b0;
    trace = $test$plusargs("trace");
    inputs_unknown = $test$plusargs("inputs_unknown");
    if (!inputs_unknown) drive_inputs();

    repeat (5) @(negedge CLK);
    RST_N = 1'b1;
    if (inputs_unknown) drive_inputs();
    repeat (10) @(negedge CLK);

    // a pulse ended by the comparator
    fire();
    wait_done();

    // reset inside the anodic phase
    fire();
    repeat (175) @(negedge CLK);
    #(PERIOD * 0.3) RST_N = 1'b0;
    repeat (3) @(negedge CLK);
    RST_N = 1'b1;
    repeat (10) @(negedge CLK);

    // a pulse ended by the timeout
    comparator_on = 0;
    CMP = 1'b0;
    fire();
    wait_done();

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
