"""Plots the worst '1' and '0' bit-line differential at SE of every mismatch sample at each corner."""
import argparse
import os
import sys

# keep the bytecode of run_records out of the tree
sys.dont_write_bytecode = True

from run_records import condition_label, conditions, fail, figure, new_figure, read_figures, sample_folders, save

LIMIT_MV = 40.0

parser = argparse.ArgumentParser(description="bit-line differential plot from a differential run")
parser.add_argument("run", help="differential run folder, holding CORNER_sample_N folders")
parser.add_argument("out", help="PNG to write")
parser.add_argument("--corners", default="tt,ss_cold,ff_hot,sf_cold,fs_hot")
parser.add_argument("--samples", type=int, default=16)
arguments = parser.parse_args()

# margins of every sample
corners = []
for corner in arguments.corners.split(","):
    one = []
    zero = []
    settings = set()
    for _, folder in sample_folders(arguments.run, corner, arguments.samples):
        path = os.path.join(folder, "command.log")
        figures = read_figures(path)
        one.append(figure(figures, "margin_one_mv", path))
        zero.append(figure(figures, "margin_zero_mv", path))
        settings.add(conditions(os.path.join(folder, "header.spice")))
    if len(settings) != 1:
        fail(f"the {corner} samples under {arguments.run} ran at different supplies or temperatures")
    corners.append((corner, settings.pop(), one, zero))

# plot, each sample a dot spread across its own slot
plot, axis = new_figure()
spread = 0.22
for position, (corner, _, one, zero) in enumerate(corners):
    count = len(one)
    offsets = [spread * (index / max(count - 1, 1) - 0.5) for index in range(count)]
    first = position == 0
    axis.plot([position - 0.18 + offset for offset in offsets], one, linestyle="none", marker="o",
              markersize=4, color="tab:blue", alpha=0.8, label="'1' margin" if first else None)
    axis.plot([position + 0.18 + offset for offset in offsets], zero, linestyle="none", marker="s",
              markersize=4, color="tab:orange", alpha=0.8, label="'0' margin" if first else None)
    lowest = min(one + zero)
    axis.annotate(f"lowest {lowest:.0f} mV", (position, lowest), textcoords="offset points", xytext=(0, -16),
                  ha="center", fontsize=8)
axis.axhline(LIMIT_MV, color="tab:red", linestyle="--", linewidth=1, label=f"{LIMIT_MV:g} mV limit")
axis.set_xticks(range(len(corners)))
axis.set_xticklabels([f"{corner}\n{condition_label(*setting)}" for corner, setting, _, _ in corners], fontsize=9)
axis.set_xlim(-0.6, len(corners) - 0.4)
axis.set_ylim(0.0, None)
axis.set_ylabel("differential at SE, worst read (mV)")
axis.set_xlabel("corner")
axis.grid(True, axis="y", alpha=0.3)
axis.legend(fontsize=9, loc="lower right")
axis.set_title(f"RBL against RBLD at SE, extracted column, {arguments.samples} mismatch samples a corner")
plot.tight_layout()
save(plot, arguments.out)
