// Step bound of bench loop's settling run: fine where the PFD and pump switch, coarse elsewhere.
`include "disciplines.vams"
`include "constants.vams"

// The edges are known without events: ref's from its source (one step at t_swap), fb's from the phase
// block's excess phase phi (its edge is where 2 pi fref t + phi crosses a multiple of 2 pi). The finest
// step holds from `pre` before each source edge through its driver chain to the PFD's input
// (ref_drive, fb_drive), where a step error turns straight into edge time. The fine span runs from `pre`
// before the earlier source edge to `span` after the later one, through the PFD and the pump's pulses;
// the medium span goes on to `post` after it, the pump's tail. The coarse step lands on the next fine
// span's start. While hold is high the PFD is held in reset and the bound stays coarse.
module stepcap(phi, hold);
  input phi, hold;
  electrical phi, hold;

  parameter real fref = 156.25e6;
  parameter real ref_at = 20e-12;      // ref source's mid-rise in its period
  parameter real t_swap = 1;           // from here every ref edge comes `step` later
  parameter real step = 0;
  parameter real pre = 30e-12;
  parameter real ref_drive = 150e-12;
  parameter real fb_drive = 350e-12;
  parameter real finest = 5e-12;
  parameter real span = 0.6e-9;
  parameter real post = 1.8e-9;
  parameter real fine = 10e-12;
  parameter real medium = 100e-12;
  parameter real coarse = 1e-9;
  parameter real held = 0.9;           // hold above this: coarse

  real u, a, b, d, first, gap, s, len_fine, len_medium, sa, sb;

  analog begin
    u = $abstime*fref - floor($abstime*fref);              // where in the period, in cycles
    a = (ref_at + (($abstime >= t_swap) ? step : 0))*fref;
    a = a - floor(a);                                      // ref's edge
    b = -V(phi)/(2*`M_PI);
    b = b - floor(b);                                      // fb's edge
    d = b - a - floor(b - a);
    if (d < 0.5) begin                                     // the shorter arc between them is the pulse
      first = a; gap = d;
    end else begin
      first = b; gap = 1 - d;
    end
    first = first - pre*fref;
    len_fine = gap + (pre + span)*fref;
    len_medium = gap + (pre + post)*fref;
    s = u - first - floor(u - first);
    sa = u - a + pre*fref - floor(u - a + pre*fref);
    sb = u - b + pre*fref - floor(u - b + pre*fref);
    if (V(hold) > held)
      $bound_step(coarse);
    else if (sa < (pre + ref_drive)*fref || sb < (pre + fb_drive)*fref)
      $bound_step(finest);
    else if (s < len_fine || len_fine >= 1)
      $bound_step(fine);
    else if (s < len_medium)
      $bound_step(medium);
    else                                                   // land on the next fine span's start
      $bound_step(max(fine, min(coarse, (1 - s)/fref)));
  end
endmodule
