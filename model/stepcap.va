// Step bound of bench loop's settling run: a fine step around the PFD's edges, a coarse one between.
`include "disciplines.vams"
`include "constants.vams"

// The edges are known without events: ref's from its source (one step at t_swap), fb's from the phase
// block's excess phase phi (fb rises where 2 pi fref t + phi crosses a multiple of 2 pi). The fine span
// runs from `pre` before the earlier edge to `post` after the later, the pump's switching and its tail.
module stepcap(phi);
  input phi;
  electrical phi;

  parameter real fref = 156.25e6;
  parameter real ref_at = 20e-12;      // ref source's mid-rise in its period
  parameter real t_swap = 1;           // from here every ref edge comes `step` later
  parameter real step = 0;
  parameter real pre = 0.3e-9;         // before the earlier source edge: the buffers' own switching
  parameter real post = 2.0e-9;        // after the later: the drivers' delay and the pump's tail
  parameter real fine = 50e-12;
  parameter real coarse = 1e-9;

  real u, a, b, d, first, span, s, len;

  analog begin
    u = $abstime*fref - floor($abstime*fref);              // where in the period, in cycles
    a = (ref_at + (($abstime >= t_swap) ? step : 0))*fref;
    a = a - floor(a);                                      // ref's edge
    b = -V(phi)/(2*`M_PI);
    b = b - floor(b);                                      // fb's edge
    d = b - a - floor(b - a);
    if (d < 0.5) begin                                     // the shorter arc between them is the pulse
      first = a; span = d;
    end else begin
      first = b; span = 1 - d;
    end
    first = first - pre*fref;
    len = span + (pre + post)*fref;
    s = u - first - floor(u - first);
    if (s < len || len >= 1)
      $bound_step(fine);
    else                                                   // land on the next fine span's start
      $bound_step(max(fine, min(coarse, (1 - s)/fref)));
  end
endmodule
