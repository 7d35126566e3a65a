`timescale 1ns / 1ps
module model_grid;
  regulator_model model ();

  real rails[0:2] = '{1.4, 1.6, 1.8};
  real loads[0:3] = '{1e12, 6000.0, 600.0, 120.0};
  logic [4:0] code;

  initial begin
    #1;

    // the tester's search at 1.6 V and 1 mA: keep a bit while VOUT is below
    // 0.600 V plus the comparator's designed +1.16 mV threshold
    code = 5'b00000;
    for (int b = 4; b >= 0; b--) begin
      code[b] = 1'b1;
      if (!(model.vout(code, 1.6, 600.0) < 0.6 + 1.16e-3)) code[b] = 1'b0;
    end
    $display("case trim_code %0d", code);

    foreach (rails[r])
      foreach (loads[l])
        $display("case vout %.9f rail=%.1f load=%g", model.vout(code, rails[r], loads[l]),
                 rails[r], loads[l]);

    // quoted at 1.6 V and 1 mA
    $display("case offset_mv %.6f", model.offset(1) * 1e3);
    $display("case gain_db %.4f", 20.0 * $log10(model.gain(1)));
    $display("case mirror_ratio %.4f", model.mirror_ratio(1, 1e-3));
    $display("case bleed_ua %.5f", model.bleed[1] * 1e6);
    $display("model_grid done");
    $finish;
  end
endmodule
