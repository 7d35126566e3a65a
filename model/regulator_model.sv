`timescale 1ns / 1ps
module regulator_model;
  localparam int RAILS = 3;
  localparam int POINTS = 2048;

  real vref;

  // ladder: FB / VOUT at each code, and its load on VOUT
  real ratio[0:31];
  real r_ladder;

  // rails of the block runs, rising
  real rail[0:RAILS-1];

  // error amplifier: FB - VREF that holds EAO, rising EAO
  int  ea_points[0:RAILS-1];
  real ea_eao[0:RAILS-1][0:POINTS-1];
  real ea_input[0:RAILS-1][0:POINTS-1];

  // gate driver into the pass array: drive and pass currents at each EAO, rising
  int  drive_points[0:RAILS-1];
  real drive_eao[0:RAILS-1][0:POINTS-1];
  real drive_current[0:RAILS-1][0:POINTS-1];
  real pass_current[0:RAILS-1][0:POINTS-1];

  // bleeder at VOUT
  real bleed[0:RAILS-1];

  // the point at which offset, gain and mirror ratio are quoted
  real quote_load = 1e-3;

  // design values: ladder k(c) = (259 - c) / 291, A1 46 dB, pass ×200, square-law drive
  task automatic nominal;
    real eao;
    vref = 0.5;
    for (int c = 0; c < 32; c++) ratio[c] = (259.0 - c) / 291.0;
    r_ladder = 995e3;
    for (int r = 0; r < RAILS; r++) begin
      rail[r] = 1.4 + 0.2 * r;
      bleed[r] = 4e-6;
      ea_points[r] = 2;
      ea_eao[r][0] = 0.0;
      ea_input[r][0] = 0.6 / 200.0;
      ea_eao[r][1] = 1.2;
      ea_input[r][1] = -0.6 / 200.0;
      drive_points[r] = 101;
      for (int i = 0; i < 101; i++) begin
        eao = 0.3 + 0.006 * i;
        drive_eao[r][i] = eao;
        drive_current[r][i] = 1e-9 * $exp(eao / 0.045) + 250e-6 * (eao > 0.5 ? (eao - 0.5) ** 2 : 0.0);
        pass_current[r][i] = 200.0 * drive_current[r][i];
      end
    end
  endtask

`ifdef MEASURED
  `include "measured.svh"
`endif

  initial begin
    nominal();
`ifdef MEASURED
    measured();
`endif
  end

  // straight line between the two table points around x; the end segments extend, and
  // each table is searched by halving
  function automatic real line(input real x, input real x0, input real x1, input real y0,
                               input real y1);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  // rail weights: the two block-run rails around VSTORE and the share of the upper one
  function automatic int rail_below(input real vstore);
    int r = 0;
    while (r < RAILS - 2 && vstore > rail[r+1]) r++;
    return r;
  endfunction

  function automatic real rail_share(input real vstore);
    int r = rail_below(vstore);
    return (vstore - rail[r]) / (rail[r+1] - rail[r]);
  endfunction

  function automatic real bleeder(input real vstore);
    int r = rail_below(vstore);
    return line(vstore, rail[r], rail[r+1], bleed[r], bleed[r+1]);
  endfunction

  // the rising columns that the tables are searched by
  typedef enum {BY_EAO, BY_PASS, BY_DRIVE} column_t;

  function automatic real entry(input column_t column, input int r, input int i);
    case (column)
      BY_EAO:  return ea_eao[r][i];
      BY_PASS: return pass_current[r][i];
      default: return drive_current[r][i];
    endcase
  endfunction

  // the table segment around x on rail r: its lower index
  function automatic int segment(input column_t column, input int r, input real x);
    int low = 0, middle;
    int high = (column == BY_EAO ? ea_points[r] : drive_points[r]) - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (x > entry(column, r, middle)) low = middle;
      else high = middle;
    end
    return low;
  endfunction

  // amplifier input (FB - VREF) that holds EAO on rail r
  function automatic real amplifier_input(input int r, input real eao);
    int i = segment(BY_EAO, r, eao);
    return line(eao, ea_eao[r][i], ea_eao[r][i+1], ea_input[r][i], ea_input[r][i+1]);
  endfunction

  // pass over drive current on rail r (log-current table)
  function automatic real mirror_ratio(input int r, input real pass);
    int i = segment(BY_PASS, r, pass);
    real ratio_low = pass_current[r][i] / drive_current[r][i];
    real ratio_high = pass_current[r][i+1] / drive_current[r][i+1];
    return line($ln(pass), $ln(pass_current[r][i]), $ln(pass_current[r][i+1]), ratio_low,
                ratio_high);
  endfunction

  // EAO that the drive current needs on rail r
  function automatic real gate_drive(input int r, input real drive);
    int i = segment(BY_DRIVE, r, drive);
    return line($ln(drive), $ln(drive_current[r][i]), $ln(drive_current[r][i+1]),
                drive_eao[r][i], drive_eao[r][i+1]);
  endfunction

  // quoted figures of rail r: input offset and gain of the amplifier at the EAO of quote_load
  function automatic real quote_eao(input int r);
    real pass = quote_load + 0.6 / r_ladder + bleed[r];
    return gate_drive(r, pass / mirror_ratio(r, pass));
  endfunction

  function automatic real offset(input int r);
    return amplifier_input(r, quote_eao(r));
  endfunction

  function automatic real gain(input int r);
    real eao = quote_eao(r);
    return 0.02 / (amplifier_input(r, eao - 0.01) - amplifier_input(r, eao + 0.01));
  endfunction

  // VOUT = (VREF + offset + loop error) / k(c); the loop error is the amplifier input that
  // holds the gate drive which the load, the ladder and the bleeder need
  function automatic real loop_input(input int r, input real pass);
    real eao = gate_drive(r, pass / mirror_ratio(r, pass));
    return amplifier_input(r, eao);
  endfunction

  function automatic real vout(input logic [4:0] code, input real vstore, input real rload);
    int r = rail_below(vstore);
    real share = rail_share(vstore);
    real v = vref / ratio[code];
    real pass, input_low, input_high;
    repeat (20) begin
      pass = v / rload + v / r_ladder + bleeder(vstore);
      input_low = loop_input(r, pass);
      input_high = loop_input(r + 1, pass);
      v = (vref + input_low + share * (input_high - input_low)) / ratio[code];
    end
    return v;
  endfunction
endmodule
