// Model staircase: every code at TRIM 16 with the sink held at 2 V
`timescale 1ns / 1ps

module staircase_tb;

  logic       CLK = 1'b0;
  logic [4:0] TRIM = 5'd16;
  logic       EN = 1'b0;
  logic [5:0] B = 6'd0;
  logic       CATH = 1'b0;
  logic       ANOD = 1'b0;
  logic       SHORT = 1'b1;
  logic       RST = 1'b1;
  logic       SAMPLE = 1'b0;
  logic       CMP_EN = 1'b0;
  logic       CHG_EN = 1'b1;
  logic       CMP;

  raivel_model dut (.*);

  string path = "model_staircase.txt";
  int    file;

  initial begin
    void'($value$plusargs("out=%s", path));
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "staircase_tb: cannot write %s", path);

    // The sink is held at 2 V, as the transistor staircase's source holds it,
    // so neither C_S nor C_DL moves the current.
    force dut.v_sink = 2.0;

    #1000;
    SHORT = 1'b0;
    CHG_EN = 1'b0;
    EN = 1'b1;
    CATH = 1'b1;
    for (int code = 0; code < 64; code++) begin
      B = code[5:0];
      #2000;
      $fdisplay(file, "%0d %0.9e", code, dut.i_sink);
    end
    $fclose(file);
    $finish;
  end

endmodule
