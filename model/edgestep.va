// Step bound of a block bench: fine about edges that repeat every period, coarse between.
`include "disciplines.vams"

module edgestep(anchor);
  inout anchor;
  electrical anchor;

  parameter real period = 6.4e-9;
  parameter real first = 1e-9;
  parameter real pre = 0.3e-9;
  parameter real span = 1.5e-9;
  parameter real fine = 8e-12;
  parameter real coarse = 200e-12;

  real s;

  analog begin
    // time since this period's fine window opened
    s = $abstime - first + pre;
    s = s - period*floor(s/period);
    if (s < pre + span)
      $bound_step(fine);
    else
      $bound_step(max(fine, min(coarse, period - s)));
    // the device needs a branch: 1 kohm to its node
    I(anchor) <+ V(anchor)*1e-3;
  end
endmodule
