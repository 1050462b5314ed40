#!/usr/bin/env python3
"""Generates doc/tuning_curves.png: oscillator frequency against vctrl (0.4-1.3 V) for all 16 bands at tt.

Runs the oscillator blocks (blocks/vco, varactor, capbank, osc and the coil) with their real tank loads
(div2cml, cmlbuf with the serializer's 140 fF a side, vbn from the bias cell), as in benches/osc.sp, through
ngspice at the typical corner (tt, 1.8 V, 27 C), with a model header written here from
$PDK_ROOT/sky130A/libs.tech/combined, the same cards that signoff uses for its tt runs. Each point is a
4.3 ns transient kicked by a 50 ps current pulse, its period measured over five cycles after 2.8 ns.
Usage, from the project's root:  python3 benches/tuning_plot.py
"""
import os
import re
import subprocess
import sys
import tempfile

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = f"{PDK}/sky130A/libs.tech/combined"
VCTRL = [0.4, 0.625, 0.85, 1.075, 1.3]

HEADER = f"""* tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {LIB}/continuous/parameters_fet_tt.spice
.include {LIB}/continuous/parameters_res_nom.spice
.include {LIB}/continuous/parameters_cap_nom.spice
.include {LIB}/continuous/models_global.spice
.include {LIB}/continuous/models_fet.spice
.include {LIB}/continuous/models_bjt.spice
.include {LIB}/continuous/models_diodes.spice
.include {LIB}/continuous/models_resistors.spice
.include {LIB}/continuous/models_capacitors.spice
.include {LIB}/corners/tt.spice
.include {LIB}/corners/tt/specialized_cells.spice
.include {LIB}/rescap/res_typical__cap_typical.spice
.include {LIB}/rescap/res_typical__cap_typical__lin.spice
.option method=trap
.temp 27
.param vdd=1.8
"""


def deck():
    blocks = "\n".join(f".include {ROOT}/blocks/{b}.spice"
                       for b in ("vco", "varactor", "capbank", "osc", "coil", "div2cml", "cmlbuf", "bias"))
    vlist = " ".join(str(v) for v in VCTRL)
    return f"""tuning curves
{HEADER}
{blocks}
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Viref vdd iref 0.8
Xbias vdd 0 en 0 0 iref vbn vpre bias
Vc vctrl 0 0.85
Vs0 s0 0 0
Vs1 s1 0 0
Vs2 s2 0 0
Vs3 s3 0 0
Bb0 b0 0 V=v(vdd)*v(s0)
Bb1 b1 0 V=v(vdd)*v(s1)
Bb2 b2 0 V=v(vdd)*v(s2)
Bb3 b3 0 V=v(vdd)*v(s3)
Xo vdd 0 en vbn vctrl b0 b1 b2 b3 tankp tankn osc
Xdiv vdd 0 vbn tankp tankn dp dn div2cml
Xbuf vdd 0 vbn tankp tankn op on cmlbuf
Cserp op 0 140f
Csern on 0 140f
Ikick tankp tankn pwl(0 0 10p 10m 60p 10m 70p 0)
.control
let b = 0
while b lt 16
  let x0 = b - 2*floor(b/2)
  let x1 = floor(b/2) - 2*floor(b/4)
  let x2 = floor(b/4) - 2*floor(b/8)
  let x3 = floor(b/8)
  alter vs0 dc = $&x0
  alter vs1 dc = $&x1
  alter vs2 dc = $&x2
  alter vs3 dc = $&x3
  foreach vv {vlist}
    alter vc dc = $vv
    tran 3.3p 4.3n 0 3.3p
    let d = v(tankp) - v(tankn)
    let tper = 0
    meas tran tper TRIG d VAL=0 TD=2.8n RISE=1 TARG d VAL=0 TD=2.8n RISE=6
    let fr = 5/tper/1e9
    echo "point $&b $vv $&fr"
    destroy all
  end
  let b = b + 1
end
.endc
.end
"""


def main():
    with tempfile.TemporaryDirectory() as tmp:
        with open(os.path.join(tmp, ".spiceinit"), "w") as f:
            f.write("set num_threads=1\n")
        with open(os.path.join(tmp, "tuning.sp"), "w") as f:
            f.write(deck())
        out = subprocess.run(["ngspice", "-b", "tuning.sp"], cwd=tmp,
                             capture_output=True, text=True)
    pts = {}
    for m in re.finditer(r"^point (\d+) (\S+) (\S+)", out.stdout, re.M):
        b, v, f = int(m[1]), float(m[2]), float(m[3])
        if not 1.0 < f < 20.0:
            sys.exit(f"tuning_plot: band {b} at {v} V gave no oscillation ({f})")
        pts.setdefault(b, []).append((v, f))
    if len(pts) != 16 or any(len(p) != len(VCTRL) for p in pts.values()):
        sys.exit("tuning_plot: ngspice did not give every point\n" + out.stdout[-2000:] + out.stderr[-2000:])
    fig, ax = plt.subplots(figsize=(5.5, 4.2), dpi=110)
    cmap = plt.get_cmap("viridis")
    for b in range(16):
        v, f = zip(*sorted(pts[b]))
        ax.plot(v, f, "-o", ms=2.5, lw=1, color=cmap(b / 15), label=str(b) if b % 3 == 0 or b == 15 else None)
    ax.axhline(5.0, color="k", lw=0.6, ls="--")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title("Oscillator tuning, 16 bands, tt 1.8 V 27 C", fontsize=10)
    ax.legend(title="band", fontsize=7, title_fontsize=7, ncol=2, loc="upper left")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    os.makedirs(os.path.join(ROOT, "doc"), exist_ok=True)
    path = os.path.join(ROOT, "doc", "tuning_curves.png")
    fig.savefig(path)
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
