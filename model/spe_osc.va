// Bench spe's oscillator and divider in the phase domain, with the bench's step bound.
`include "disciplines.vams"
`include "constants.vams"

// fb's delay behind an ideal fref clock is dly + V(jump), both in ps (volts). While V(closed) is
// high the loop pulls dly at -kvco/n/fref*(vctrl - V(vlock)) per unit time, so fb runs at fref exactly
// when vctrl sits at V(vlock). The bench sets closed, jump, vlock and lax from sources it alters
// between the parts of one transient. fbq is fb's clock as a tanh-edged square wave for div8's output stage.
// The step is held to `fine` from `pre` before the earlier of ref's and fb's source edges to `post`
// after the later one (the drivers, the PFD's reset pulse and the pump's switching) and may grow to
// `coarse` between. The bound lives here because a sharp edge from a behavioural source puts no
// breakpoint on itself.
module spe_osc(vctrl, fbq, dly, closed, jump, vlock, lax);
  input vctrl, closed, jump, vlock, lax;
  inout fbq, dly;
  electrical vctrl, fbq, dly, closed, jump, vlock, lax;

  parameter real fref = 156.25e6;
  parameter real n = 32;
  parameter real kvco = 200e6;         // Hz/V at the oscillator
  parameter real vdd = 1.8;
  parameter real dly0 = 0;             // fb's start delay, s
  parameter real rise = 40e-12;        // fbq's 10-90 % time
  parameter real ref_at = 0;           // ref source's mid-rise in its period, s
  parameter real pre = 0.1e-9;
  parameter real post = 0.9e-9;
  parameter real fine = 2e-12;
  parameter real lax_fine = 20e-12;    // the fine bound while V(lax) is high
  parameter real coarse = 0.2e-9;

  real on, delay, sharp, bound, u, a, b, d, first, span, s, len;

  analog begin
    on = (V(closed) > 0.5) ? 1 : 0;

    // delay state in ps, so that its tolerances mean something
    if ($abstime <= 0)
      I(dly) <+ V(dly) - dly0*1e12;
    else
      I(dly) <+ ddt(1e-12*V(dly)) + on*kvco/(n*fref)*(V(vctrl) - V(vlock));
    delay = 1e-12*(V(dly) + V(jump));

    // tanh(x) goes from 10 % to 90 % over x = -1.0986 to 1.0986
    sharp = 2.1972/(2*`M_PI*fref*rise);
    V(fbq) <+ 0.5*vdd*(1 + tanh(sharp*sin(2*`M_PI*fref*($abstime - delay))));

    // step bound, in cycles of fref
    bound = (V(lax) > 0.5) ? lax_fine : fine;
    u = $abstime*fref - floor($abstime*fref);
    a = ref_at*fref - floor(ref_at*fref);
    b = delay*fref - floor(delay*fref);
    d = b - a - floor(b - a);
    if (d < 0.5) begin
      first = a; span = d;
    end else begin
      first = b; span = 1 - d;
    end
    first = first - pre*fref;
    len = span + (pre + post)*fref;
    s = u - first - floor(u - first);
    if (s < len || len >= 1)
      $bound_step(bound);
    else
      $bound_step(max(bound, min(coarse, (1 - s)/fref)));
  end
endmodule
