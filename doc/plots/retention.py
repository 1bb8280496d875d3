"""Plots the read margins against hold time of every retention sample, and the held '1' storage node of the droop bench."""
import argparse
import os
import re
import sys

# keep the bytecode of run_records out of the tree
sys.dont_write_bytecode = True

from run_records import (condition_label, conditions, fail, figure, new_figure, read_figures,
                         read_text, sample_folders, save)

LIMIT_MV = 40.0
SPECIFIED_US = 20.0

parser = argparse.ArgumentParser(description="retention plot from a retention run and a droop run")
parser.add_argument("retention", help="retention run folder, holding CORNER_sample_N folders")
parser.add_argument("droop", help="droop run folder, holding run.log and run.sp")
parser.add_argument("out", help="PNG to write")
parser.add_argument("--corner", default="ff_hot")
parser.add_argument("--samples", type=int, default=8)
arguments = parser.parse_args()

# margins of every sample
margin_pattern = re.compile(r"^margin_(one|zero)_at_(\d+)us_mv$")
samples = []
settings = set()
for sample, folder in sample_folders(arguments.retention, arguments.corner, arguments.samples):
    path = os.path.join(folder, "command.log")
    figures = read_figures(path)
    margins = {"one": {}, "zero": {}}
    for name, value in figures.items():
        match = margin_pattern.match(name)
        if match:
            margins[match.group(1)][int(match.group(2))] = value
    holds = sorted(margins["one"])
    if not holds or sorted(margins["zero"]) != holds:
        fail(f"{path} lacks margin_one_at or margin_zero_at lines, or their holds differ")
    if SPECIFIED_US not in holds:
        fail(f"{path} has no margins at {SPECIFIED_US:g} us")
    settings.add(conditions(os.path.join(folder, "header.spice")))
    code = int(figure(figures, "vdum_code", path))
    samples.append((sample, holds, margins, code))
if len(settings) != 1:
    fail(f"the samples under {arguments.retention} ran at different supplies or temperatures")
supply, temperature = settings.pop()
codes = sorted({code for _, _, _, code in samples})

# storage node of the droop bench
droop_log = os.path.join(arguments.droop, "run.log")
storage = []
for line in read_text(droop_log).splitlines():
    match = re.match(r"^sn_(start|\d+us)_v = (\S+)$", line.strip())
    if match:
        when = 0.0 if match.group(1) == "start" else float(match.group(1)[:-2])
        try:
            storage.append((when, float(match.group(2))))
        except ValueError:
            fail(f"{droop_log}: '{line}' is garbled")
if len(storage) < 3 or storage[0][0] != 0.0:
    fail(f"{droop_log} has no sn_start_v line or fewer than two later sn_..us_v lines")
storage.sort()
droop_conditions = conditions(os.path.join(arguments.droop, "run.sp"))
if droop_conditions != (supply, temperature):
    fail(f"the droop run ({condition_label(*droop_conditions)}) and the retention run "
         f"({condition_label(supply, temperature)}) are at different conditions")

# plot
plot, (margin_axis, storage_axis) = new_figure(ncols=2, gridspec_kw={"width_ratios": [2.2, 1]})
for index, (sample, holds, margins, _) in enumerate(samples):
    first = index == 0
    margin_axis.plot(holds, [margins["one"][hold] for hold in holds], color="tab:blue", marker=".",
                     linewidth=1, alpha=0.7, label=f"'1' margin, {len(samples)} samples" if first else None)
    margin_axis.plot(holds, [margins["zero"][hold] for hold in holds], color="tab:orange", marker=".",
                     linewidth=1, alpha=0.7, label=f"'0' margin, {len(samples)} samples" if first else None)
margin_axis.axhline(LIMIT_MV, color="tab:red", linestyle="--", linewidth=1, label=f"{LIMIT_MV:g} mV limit")
margin_axis.axhline(0.0, color="black", linewidth=0.6)
margin_axis.axvline(SPECIFIED_US, color="tab:green", linestyle=":", linewidth=1.5,
                    label=f"{SPECIFIED_US:g} us specification")
margin_axis.set_xlabel("hold time (us)")
margin_axis.set_ylabel("worst-cell margin at SE (mV)")
margin_axis.set_title(f"RBL against RBLD, worst row, VDUM code {', '.join(map(str, codes))}", fontsize=9)
margin_axis.grid(True, alpha=0.3)
margin_axis.legend(fontsize=8, loc="center right")

storage_axis.plot([when for when, _ in storage], [level for _, level in storage], color="tab:blue", marker="o")
storage_axis.axvline(SPECIFIED_US, color="tab:green", linestyle=":", linewidth=1.5)
storage_axis.set_xlabel("hold time (us)")
storage_axis.set_ylabel("storage node SN (V)")
storage_axis.set_title("held '1', WBL low, cell schematic", fontsize=9)
storage_axis.set_ylim(0.0, supply * 1.05)
storage_axis.grid(True, alpha=0.3)

plot.suptitle(f"Retention at {arguments.corner} ({condition_label(supply, temperature)}), extracted column "
              "(SN from the cell schematic)")
plot.tight_layout()
save(plot, arguments.out)
