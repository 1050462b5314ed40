// Charge pump: Icp while up or dn is high, with its measured mismatch, leakage and output range.
`include "disciplines.vams"

module cp(vdd, en, up, dn, vctrl);
  input vdd, en, up, dn;
  inout vctrl;
  electrical vdd, en, up, dn, vctrl;

  // up and dn are 0 to 1 V from the PFD's bridges
  parameter real iup = 200e-6;
  parameter real idn = 200e-6;
  // current out of vctrl with both switches off (positive pulls vctrl down)
  parameter real ileak = 0;
  // output range: the sources fade out over vedge at either end
  parameter real vmin = 0.3;
  parameter real vmax = 1.5;
  parameter real vedge = 0.02;

  real on, room_up, room_dn;

  analog begin
    on = 0.5*(1 + tanh((V(en) - V(vdd)/2)/0.02));
    room_up = 0.5*(1 + tanh((vmax - V(vctrl))/vedge));
    room_dn = 0.5*(1 + tanh((V(vctrl) - vmin)/vedge));
    // No pump current at the operating point (time zero): the leakage alone would move vctrl there
    // by volts against the filter's 1 Tohm.
    if ($abstime > 0)
      I(vctrl) <+ -on*(iup*V(up)*room_up - idn*V(dn)*room_dn) + ileak*room_dn;
  end
endmodule
