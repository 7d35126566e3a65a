`timescale 1ns / 1ps
module model_curve;
  regulator_model model ();

  localparam real RAIL = 1.6;
  localparam real NO_LOAD = 1e12;
  // 25 uA steps up to 5 mA, each as the resistor that draws it at 0.6 V
  localparam int STEPS = 200;
  localparam real STEP = 25e-6;

  int code = -1;
  real rload;

  initial begin
    #1;
    void'($value$plusargs("code=%d", code));
    if (code < 0 || code > 31) begin
      $display("model_curve: give the trim code as +code=0..31");
      $finish;
    end

    $display("case vout %.9f load=%.9g", model.vout(code[4:0], RAIL, NO_LOAD), NO_LOAD);
    for (int i = 1; i <= STEPS; i++) begin
      rload = 0.6 / (i * STEP);
      $display("case vout %.9f load=%.9g", model.vout(code[4:0], RAIL, rload), rload);
    end
    $display("model_curve done");
    $finish;
  end
endmodule
