"""Writes the datasheet's plots (doc/*.png) from bench records in build/. Run by make plots."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from faintband import loops as loop_gains, post, records  # noqa: E402

RING = ROOT / "build/signoff/channel.sim.ringdown/spec/ringdown/tt"
LAYOUT = ROOT / "build/layout/core.gds"
# GDS layer: colour, drawn from the bottom up
LAYER_COLOURS = {31: "#d8d8a0", 1: "#3c9a3c", 5: "#c83232", 8: "#3050c8", 10: "#8040c0", 30: "#20a0a0", 50: "#c08020",
                 67: "#909090", 36: "#e07070", 126: "#604020"}
LOOPS = ROOT / "build/signoff/channel.sim.pm/spec/pm/tt"


def ring(folder, out):
    record = records.read(folder / "ring.txt", list(post.CORE.values()))
    instants, _, samples = post.phase_samples(record, post.CORE, ["v1"], [])
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(1e3 * instants, 1e3 * samples["v1"], ".", markersize=2, label="v1 - vcm at p1 ends")
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("mV")
    axis.set_title("Ring-down of the core after one packet, code 15, tt, schematic")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def layout(gds, out):
    import gdstk
    cell = gdstk.read_gds(gds).top_level()[0]
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for layer, colour in LAYER_COLOURS.items():
        shapes = cell.get_polygons(layer=layer, datatype=0)
        for shape in shapes:
            axis.fill(*shape.points.T, color=colour, alpha=0.45, linewidth=0)
    (x0, y0), (x1, y1) = cell.bounding_box()
    axis.set_xlim(x0, x1)
    axis.set_ylim(y0, y1)
    axis.set_aspect("equal")
    axis.set_xlabel("um")
    axis.set_title("Resonator core as drawn by layout/core.py", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def loops(folder, out):
    names = [f"{case}_{part}" for cases in loop_gains.LOOPS.values() for case in cases for part in ("re", "im")]
    record = records.read(folder / "pm.txt", names, scale="frequency")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    for cases in loop_gains.LOOPS.values():
        for case in cases:
            loop = record[f"{case}_re"] + 1j * record[f"{case}_im"]
            top.semilogx(record["frequency"], 20 * np.log10(np.abs(loop)), linewidth=0.8, label=case)
            bottom.semilogx(record["frequency"], np.degrees(np.angle(loop)), linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title("OTA loop gains in their feedback, tt, schematic")
    top.legend(fontsize=6, ncol=3)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


if __name__ == "__main__":
    ring(RING, ROOT / "doc/ring_tt.png")
    loops(LOOPS, ROOT / "doc/loops_tt.png")
    layout(LAYOUT, ROOT / "doc/core_layout.png")
