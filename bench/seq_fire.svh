// FIRE for four cycles, shared by the sequencer benches
  task automatic fire();
    @(negedge CLK) FIRE = 1'b1;
    repeat (4) @(negedge CLK);
    FIRE = 1'b0;
  endtask
