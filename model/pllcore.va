// The loop's continuous part in one module: phase-domain oscillator and divider, pump, filter.
`include "disciplines.vams"
`include "constants.vams"

module pllcore(vdd, vctrl, en, b0, b1, b2, b3, phi, fb, near, up, dn, preset, presetb, psel0, psel1, c1top);
  input vdd, en, b0, b1, b2, b3, up, dn, preset, presetb, psel0, psel1;
  inout vctrl, phi, fb, near, c1top;
  electrical vdd, vctrl, en, b0, b1, b2, b3, phi, fb, near, up, dn, preset, presetb, psel0, psel1, c1top;

  // oscillator and divider
  parameter real fref = 156.25e6;
  parameter real n = 32;
  parameter real phi0 = 0;
  // tuning curve of band b: f = f0 + k1*x + k2*x^2 + k3*x^3, x = vctrl - vmid, fitted over [vlo, vhi]
  // and continued with the end slope outside it
  parameter real vmid = 0.85;
  parameter real vlo = 0.4;
  parameter real vhi = 1.3;
  parameter real f0_0 = 5.0e9, k1_0 = 2.0e8, k2_0 = 0, k3_0 = 0;
  parameter real f0_1 = 5.0e9, k1_1 = 2.0e8, k2_1 = 0, k3_1 = 0;
  parameter real f0_2 = 5.0e9, k1_2 = 2.0e8, k2_2 = 0, k3_2 = 0;
  parameter real f0_3 = 5.0e9, k1_3 = 2.0e8, k2_3 = 0, k3_3 = 0;
  parameter real f0_4 = 5.0e9, k1_4 = 2.0e8, k2_4 = 0, k3_4 = 0;
  parameter real f0_5 = 5.0e9, k1_5 = 2.0e8, k2_5 = 0, k3_5 = 0;
  parameter real f0_6 = 5.0e9, k1_6 = 2.0e8, k2_6 = 0, k3_6 = 0;
  parameter real f0_7 = 5.0e9, k1_7 = 2.0e8, k2_7 = 0, k3_7 = 0;
  parameter real f0_8 = 5.0e9, k1_8 = 2.0e8, k2_8 = 0, k3_8 = 0;
  parameter real f0_9 = 5.0e9, k1_9 = 2.0e8, k2_9 = 0, k3_9 = 0;
  parameter real f0_10 = 5.0e9, k1_10 = 2.0e8, k2_10 = 0, k3_10 = 0;
  parameter real f0_11 = 5.0e9, k1_11 = 2.0e8, k2_11 = 0, k3_11 = 0;
  parameter real f0_12 = 5.0e9, k1_12 = 2.0e8, k2_12 = 0, k3_12 = 0;
  parameter real f0_13 = 5.0e9, k1_13 = 2.0e8, k2_13 = 0, k3_13 = 0;
  parameter real f0_14 = 5.0e9, k1_14 = 2.0e8, k2_14 = 0, k3_14 = 0;
  parameter real f0_15 = 5.0e9, k1_15 = 2.0e8, k2_15 = 0, k3_15 = 0;
  // squaring of fb: tanh(sharp*sin), 0.02 ps from 10 % to 90 %
  parameter real sharp = 1e5;
  // near is high from `before` ahead of each rising fb edge to `after` past it
  parameter real before = 110e-12;
  parameter real after = 20e-12;

  // pump: up and dn are 0 to 1 V from the PFD's bridges; ileak is the current out of vctrl with both
  // switches off (positive pulls vctrl down); the sources fade out over vedge past either end of the range
  parameter real iup = 200e-6;
  parameter real idn = 200e-6;
  parameter real ileak = 0;
  parameter real vmin = 0.3;
  parameter real vmax = 1.5;
  parameter real vedge = 0.02;
  // phase detector's gain: near lock the PFD and pump deliver g = g0 + g1*x + g2*x^2 (x = vctrl - vmid,
  // held at its value at glo or ghi outside them) times the DC current per unit of skew, measured from
  // a transient of pfd and cp; both sources are scaled by it
  parameter real g0 = 1;
  parameter real g1 = 0;
  parameter real g2 = 0;
  parameter real glo = 0.85;
  parameter real ghi = 0.85;

  // filter: R in series with C1, C2 across, and the band search's preset switch
  parameter real r = 10.7e3;
  parameter real c1 = 30e-12;
  parameter real c2 = 2.0e-12;
  parameter real ron = 1.0e3;
  parameter real vpre00 = 0.85;
  parameter real vpre01 = 0.45;
  parameter real vpre10 = 1.25;
  // where both filter nodes sit at the operating point with preset low
  parameter real vstart = 0.85;

  integer band;
  real f0, k1, k2, k3, x, xc, f, on, theta, psi, w;
  real room_up, room_dn, xg, g;
  real closed, s0, s1, vpre;

  analog begin
    // tuning curve of the selected band
    band = (V(b0) > V(vdd)/2) + 2*(V(b1) > V(vdd)/2) + 4*(V(b2) > V(vdd)/2) + 8*(V(b3) > V(vdd)/2);
    case (band)
      0: begin f0 = f0_0; k1 = k1_0; k2 = k2_0; k3 = k3_0; end
      1: begin f0 = f0_1; k1 = k1_1; k2 = k2_1; k3 = k3_1; end
      2: begin f0 = f0_2; k1 = k1_2; k2 = k2_2; k3 = k3_2; end
      3: begin f0 = f0_3; k1 = k1_3; k2 = k2_3; k3 = k3_3; end
      4: begin f0 = f0_4; k1 = k1_4; k2 = k2_4; k3 = k3_4; end
      5: begin f0 = f0_5; k1 = k1_5; k2 = k2_5; k3 = k3_5; end
      6: begin f0 = f0_6; k1 = k1_6; k2 = k2_6; k3 = k3_6; end
      7: begin f0 = f0_7; k1 = k1_7; k2 = k2_7; k3 = k3_7; end
      8: begin f0 = f0_8; k1 = k1_8; k2 = k2_8; k3 = k3_8; end
      9: begin f0 = f0_9; k1 = k1_9; k2 = k2_9; k3 = k3_9; end
      10: begin f0 = f0_10; k1 = k1_10; k2 = k2_10; k3 = k3_10; end
      11: begin f0 = f0_11; k1 = k1_11; k2 = k2_11; k3 = k3_11; end
      12: begin f0 = f0_12; k1 = k1_12; k2 = k2_12; k3 = k3_12; end
      13: begin f0 = f0_13; k1 = k1_13; k2 = k2_13; k3 = k3_13; end
      14: begin f0 = f0_14; k1 = k1_14; k2 = k2_14; k3 = k3_14; end
      15: begin f0 = f0_15; k1 = k1_15; k2 = k2_15; k3 = k3_15; end
    endcase

    x = V(vctrl) - vmid;
    xc = min(max(x, vlo - vmid), vhi - vmid);
    f = f0 + k1*xc + k2*xc*xc + k3*xc*xc*xc + (k1 + 2*k2*xc + 3*k3*xc*xc)*(x - xc);
    on = 0.5*(1 + tanh((V(en) - V(vdd)/2)/0.02));

    // excess phase phi = integral of 2*pi*(f/n - fref), started at phi0 (ngspice does not flag its
    // transient's operating point as static, so time zero marks it)
    if ($abstime <= 0)
      I(phi) <+ V(phi) - phi0;
    else
      I(phi) <+ ddt(V(phi)) - on*2*`M_PI*(f/n - fref);

    // the divided phase's large term comes from time, not from the integral
    theta = 2*`M_PI*fref*$abstime + V(phi);
    V(fb) <+ on*V(vdd)*0.5*(1 + tanh(sharp*sin(theta)));

    // window about each rising edge, for the time step: the bridges see an edge only at the next point
    psi = theta - 2*`M_PI*floor(theta/(2*`M_PI));
    w = 2*`M_PI*max(f, 1e6)/n;
    V(near) <+ ($abstime > 0 && (psi < w*after || 2*`M_PI - psi < w*before)) ? V(vdd) : 0;

    // pump, clamped to its output range. There is no pump current at the operating point: the leakage
    // alone would move vctrl there by volts against the filter's 1 Tohm.
    room_up = 0.5*(1 + tanh((vmax - V(vctrl))/vedge));
    room_dn = 0.5*(1 + tanh((V(vctrl) - vmin)/vedge));
    xg = min(max(V(vctrl), glo), ghi) - vmid;
    g = g0 + g1*xg + g2*xg*xg;
    if ($abstime > 0)
      I(vctrl) <+ -on*g*(iup*V(up)*room_up - idn*V(dn)*room_dn) + ileak*room_dn;

    // filter; the preset switch is an nfet on preset and a pfet on presetb in parallel, ron with both on
    closed = 0.25*(1 + tanh((V(preset) - V(vdd)/2)/0.02)) + 0.25*(1 - tanh((V(presetb) - V(vdd)/2)/0.02));
    s0 = 0.5*(1 + tanh((V(psel0) - V(vdd)/2)/0.02));
    s1 = 0.5*(1 + tanh((V(psel1) - V(vdd)/2)/0.02));
    vpre = vpre00 + s0*(1 - s1)*(vpre01 - vpre00) + s1*(1 - s0)*(vpre10 - vpre00);

    I(vctrl, c1top) <+ V(vctrl, c1top)/r;
    I(c1top) <+ ddt(c1*V(c1top));
    I(vctrl) <+ ddt(c2*V(vctrl));

    // preset: both the output and the R-C1 node go to vpre through the switch
    I(vctrl) <+ closed*(V(vctrl) - vpre)/ron;
    I(c1top) <+ closed*(V(c1top) - vpre)/ron;

    // 1 Tohm to vstart, so that the operating point is defined with preset low
    I(vctrl) <+ 1e-12*(V(vctrl) - vstart);
    I(c1top) <+ 1e-12*(V(c1top) - vstart);
  end
endmodule
