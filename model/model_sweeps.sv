`timescale 1ns / 1ps
module model_sweeps;
  regulator_model model ();

  localparam real TARGET = 0.6;
  localparam real TRIM_RAIL = 1.6;
  localparam real TRIM_LOAD = 600.0;
  // the comparator's designed threshold, half a step above VTRIM
  localparam real THRESHOLD = 1.16e-3;
  // comparator input offset from the kit's matching constant: the pfet_01v8_lvt preamp pair
  // (10.89 mV um, W 400 L 2 each) gives 0.545 mV, the latch's 2.5 mV over the preamp's gain
  // of 8.8 another 0.284 mV
  localparam real SIGMA = 0.615e-3;

  real rails[0:2] = '{1.4, 1.6, 1.8};
  real loads[0:3] = '{1e12, 6000.0, 600.0, 120.0};

  int seed = 1;
  int draws = 1000;
  int held;
  real offset, error, worst;
  int misses;
  logic [4:0] code;

  // the trim search with a comparator of this input offset
  function automatic logic [4:0] search(input real comparator_offset);
    logic [4:0] trial = 5'b00000;
    for (int b = 4; b >= 0; b--) begin
      trial[b] = 1'b1;
      if (!(model.vout(trial, TRIM_RAIL, TRIM_LOAD) < TARGET + THRESHOLD + comparator_offset))
        trial[b] = 1'b0;
    end
    return trial;
  endfunction

  initial begin
    #1;
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("draws=%d", draws));

    for (int c = 0; c < 32; c++)
      $display("case code_vout %.9f code=%0d", model.vout(c, TRIM_RAIL, TRIM_LOAD), c);

    code = search(0.0);
    $display("case trim_code %0d", code);

    // offsets in microvolts: $dist_normal draws integers
    misses = 0;
    worst = 0.0;
    for (int i = 0; i < draws; i++) begin
      offset = $dist_normal(seed, 0, $rtoi(SIGMA * 1e6)) * 1e-6;
      code = search(offset);
      error = model.vout(code, TRIM_RAIL, TRIM_LOAD) - TARGET;
      if (error < 0) error = -error;
      if (error > worst) worst = error;
      if (error > 4e-3) misses++;
      $display("case trim_error_mv %.4f offset_mv=%.4f code=%0d", error * 1e3, offset * 1e3, code);
    end
    $display("case trim_misses %0d draws=%0d", misses, draws);
    $display("case trim_worst_mv %.4f", worst * 1e3);

    if ($value$plusargs("code=%d", held))
      foreach (rails[r])
        foreach (loads[l])
          $display("case held_vout %.9f code=%0d rail=%.1f load=%g",
                   model.vout(held[4:0], rails[r], loads[l]), held, rails[r], loads[l]);
    $display("model_sweeps done");
    $finish;
  end
endmodule
