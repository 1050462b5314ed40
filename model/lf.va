// Loop filter: R in series with C1, C2 across, and the band search's preset switch.
`include "disciplines.vams"

module lf(vdd, vctrl, preset, presetb, psel0, psel1, c1top);
  input vdd, preset, presetb, psel0, psel1;
  inout vctrl, c1top;
  electrical vdd, vctrl, preset, presetb, psel0, psel1, c1top;

  parameter real r = 10.7e3;
  parameter real c1 = 30e-12;
  parameter real c2 = 2.0e-12;
  parameter real ron = 1.0e3;
  parameter real vpre00 = 0.85;
  parameter real vpre01 = 0.45;
  parameter real vpre10 = 1.25;
  // where both nodes sit at the operating point with preset low
  parameter real vstart = 0.85;

  real on, s0, s1, vpre;

  analog begin
    // the switch is an nfet on preset and a pfet on presetb in parallel: ron with both on
    on = 0.25*(1 + tanh((V(preset) - V(vdd)/2)/0.02)) + 0.25*(1 - tanh((V(presetb) - V(vdd)/2)/0.02));
    s0 = 0.5*(1 + tanh((V(psel0) - V(vdd)/2)/0.02));
    s1 = 0.5*(1 + tanh((V(psel1) - V(vdd)/2)/0.02));
    vpre = vpre00 + s0*(1 - s1)*(vpre01 - vpre00) + s1*(1 - s0)*(vpre10 - vpre00);

    I(vctrl, c1top) <+ V(vctrl, c1top)/r;
    I(c1top) <+ ddt(c1*V(c1top));
    I(vctrl) <+ ddt(c2*V(vctrl));

    // preset: both the output and the R-C1 node go to vpre through the switch
    I(vctrl) <+ on*(V(vctrl) - vpre)/ron;
    I(c1top) <+ on*(V(c1top) - vpre)/ron;

    // 1 Tohm to vstart, so that the operating point is defined with preset low
    I(vctrl) <+ 1e-12*(V(vctrl) - vstart);
    I(c1top) <+ 1e-12*(V(c1top) - vstart);
  end
endmodule
