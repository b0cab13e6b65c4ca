#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import run_ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Same fixture as the gain bench, at tt, with both settings in one raw file.
DECK = f"""pitgain closed-loop gain at tt
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 g0v=1 g1v=1
.include {ROOT}/circuit/pitgain.spice
.include {ROOT}/benches/fixture.spice
xdut inp inn outp outn ibias g0 g1 vdd 0 pitgain
.save outp outn
.control
set num_threads=1
optran 0 0 0 10u 20m 0
set appendwrite
alter @vin[acmag] = 1
ac dec 20 1e-3 1e6
write gain.raw
alter vg0 dc = 0
alter vg1 dc = 0
ac dec 20 1e-3 1e6
write gain.raw
.endc
.end
"""


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "doc" / "gain_tt.png")
    plots = run_ngspice(DECK, "gain.raw")
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for plot, label in zip(plots, ("60 dB (g1 g0 = 11)", "40 dB (g1 g0 = 00)")):
        gain = np.abs(plot.vector("v(outp)") - plot.vector("v(outn)"))
        axis.semilogx(plot.scale, 20 * np.log10(gain), label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(0, 70)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower center")
    axis.set_title("pitgain closed-loop gain, schematic, tt", fontsize=10)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
