`timescale 1ns / 1ps
module trim_hold (
    input  logic [3:0] IN,
    output logic [5:0] OUT
);
  trim_cosim u_cosim (.IN(IN), .OUT(OUT));

  // the register as a finished trim leaves it, with RST_N high and TRIM_EN low
  initial begin
    u_cosim.u_sar.TRIM_CODE = `HOLD_CODE;
    u_cosim.u_sar.TRIM_DONE = 1'b1;
    u_cosim.u_sar.state     = u_cosim.u_sar.HOLD;
  end
endmodule
