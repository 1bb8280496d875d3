"""Plots the '0' margin and the '1' margin after 20 us of every VDUM code at each process corner, with the chosen code."""
import argparse
import os
import re
import sys

# keep the bytecode of run_records out of the tree
sys.dont_write_bytecode = True

from run_records import conditions, fail, figure, new_figure, read_figures, save

CODES = range(8)

parser = argparse.ArgumentParser(description="VDUM trim plot from a trim run")
parser.add_argument("run", help="trim run folder, holding one CORNER or CORNER_temp_T folder a corner")
parser.add_argument("out", help="PNG to write")
parser.add_argument("--corners", default="tt,ss_cold,ff_hot,sf_cold,fs_hot")
arguments = parser.parse_args()

if not os.path.isdir(arguments.run):
    fail(f"run folder {arguments.run} is missing")
entries = os.listdir(arguments.run)

# margins of each corner
corners = []
for corner in arguments.corners.split(","):
    pattern = re.compile(rf"^{re.escape(corner)}(_temp_-?\d+(\.\d+)?)?$")
    folders = [entry for entry in entries if pattern.match(entry)]
    if len(folders) != 1:
        fail(f"{arguments.run} holds {len(folders)} trim folders of {corner}, not one")
    folder = os.path.join(arguments.run, folders[0])
    path = os.path.join(folder, "command.log")
    figures = read_figures(path)
    zero = [figure(figures, f"margin_zero_code{code}_mv", path) for code in CODES]
    one = [figure(figures, f"margin_one_20us_code{code}_mv", path) for code in CODES]
    chosen = figure(figures, "code", path)
    reserve = figure(figures, "reserve_mv", path)
    if chosen not in CODES:
        fail(f"{path}: code = {chosen:g} is not a VDUM code")
    corners.append((corner, conditions(os.path.join(folder, "header.spice")), zero, one, reserve, int(chosen)))

temperatures = {temperature for _, (_, temperature), _, _, _, _ in corners}
if len(temperatures) != 1:
    fail(f"the trim runs under {arguments.run} are at different temperatures")
temperature = temperatures.pop()

# plot
columns = 3
rows = (len(corners) + columns) // columns
plot, axes = new_figure(nrows=rows, ncols=columns, sharex=True, sharey=True, squeeze=False)
panels = axes.flatten()
for axis, (corner, (supply, _), zero, one, reserve, chosen) in zip(panels, corners):
    kept = [margin - reserve for margin in one]
    axis.plot(CODES, zero, color="tab:orange", marker=".", label="'0' margin")
    axis.plot(CODES, one, color="tab:blue", marker=".", label="'1' margin after 20 us")
    axis.plot(CODES, kept, color="tab:blue", linestyle="--", label=f"'1' margin less the {reserve:.0f} mV reserve")
    axis.axvline(chosen, color="tab:gray", linestyle=":", linewidth=1)
    worse = min(zero[chosen], kept[chosen])
    axis.plot([chosen], [worse], marker="o", markersize=9, markerfacecolor="none", color="tab:red",
              label="chosen code")
    axis.set_title(f"{corner}, {supply:g} V: code {chosen}, {worse:.0f} mV", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.set_xticks(list(CODES))
for axis in axes[:, 0]:
    axis.set_ylabel("margin at SE (mV)")
for index, axis in enumerate(panels[:len(corners)]):
    if index + columns >= len(corners):
        axis.set_xlabel("VDUM code")
        axis.xaxis.set_tick_params(labelbottom=True)
for axis in panels[len(corners):]:
    axis.axis("off")
handles, labels = panels[0].get_legend_handles_labels()
panels[-1].legend(handles, labels, loc="center", fontsize=9)

plot.suptitle(f"VDUM trim at {temperature:g} C and each corner's supply, extracted column")
plot.tight_layout()
save(plot, arguments.out)
