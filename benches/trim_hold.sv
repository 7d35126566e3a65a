`timescale 1ns / 1ps
module trim_hold (
    input  logic [3:0] IN,
    output logic [5:0] OUT
);
  logic [4:0] code;
  logic       done;
  trim_sar u_sar (
      .TRIM_CLK (IN[2]),
      .RST_N    (IN[1]),
      .TRIM_EN  (IN[3]),
      .CMP      (IN[0]),
      .TRIM_CODE(code),
      .TRIM_DONE(done)
  );
  assign OUT = {done, code};

  // the register as a finished trim leaves it, with RST_N high and TRIM_EN low
  initial begin
    u_sar.TRIM_CODE = `HOLD_CODE;
    u_sar.TRIM_DONE = 1'b1;
    u_sar.state     = u_sar.HOLD;
  end
endmodule
