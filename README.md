# leitclock

leitclock is a 5.0 GHz integer-N charge-pump PLL with an LC oscillator on SKY130 at 1.8 V: the transmit
clock of a half-rate 10 Gb/s serializer, which uses both clock edges. It multiplies a 156.25 MHz reference
by 32. Every analog block is designed at transistor level as a hand-written SPICE subcircuit on the
SKY130 kit; the control logic (SystemVerilog), the behavioural model, the pump's layout and the
datasheet follow the plan below.

## Block diagram

```
 ref 156.25 MHz ─►┌─────┐ up/upb ┌──────────┐ vctrl ┌────────┐   ┌───────────────────────┐ tankp/n ┌────────┐ clkp/n
                  │ pfd │───────►│    cp    │──────►│   lf   │──►│ vco + varactor        │────────►│ cmlbuf │─► 5.0 GHz
        fb ──────►│hold │ dn/dnb │ (erramp) │       │ preset │   │ + capbank + coil (pi) │         └────────┘
        │         └─────┘        └──────────┘       └────────┘   └───────────────────────┘
        │                             ▲ iref            ▲ vpre               │
        │     ┌──────┐                │                 │                    ▼
        │     │ bias │────────────────┴─────────────────┴── vbn ──► div2cml ─► cml2cmos ─► div2tspc ─► div8 ─┬─► fb  156.25 MHz
        │     └──────┘                                                                                       └─► fb4 39.06 MHz
        └────────────────────────────────────────────────────────────────────────────────────────────────────────┘
 ref ─► refdiv2 ─► clk 78.125 MHz ─► pll_ctrl (logic, not built yet) ─► band[3:0], hold, preset, psel, en
```

Leaf blocks, one subcircuit a file, in blocks/: bias, pfd, cp, lf, vco, varactor, capbank, div2cml,
cml2cmos, div2tspc, div8, refdiv2, cmlbuf; the coil's pi model in blocks/coil.spice; the levels above
(osc, divider, pll) only instantiate.

## Results

RESULTS_TABLE

## Commands

    make          # bench loop at the typical corner: the settling run and ten transistor cycles, with its figures
    make check    # CI: build, `signoff run` on each configuration in signoff/, then print signoff/pending

`bash .ci/run` installs what the check uses and runs `make check`.

## Sign-off

The project needs `signoff`, the sign-off command of these machines: `make check` runs `signoff run` on
every configuration in signoff/. Its last line is the verdict, and only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that every failure stands on signoff/pending, the one list of what is not met or not
built yet, with its reason; CI prints that list.
