"""Plots a '1' read and a '0' read of the access bench: RWL, SEN, RBL, RBLD and Q against time."""
import argparse
import os
import sys

import numpy

# keep the bytecode of run_records out of the tree
sys.dont_write_bytecode = True

from run_records import condition_label, conditions, fail, new_figure, save

COLUMNS = ["time", "v(rwl0)", "v(rwl1)", "v(sen)", "v(q)", "v(xcol.rbl)", "v(xcol.rbld)"]

parser = argparse.ArgumentParser(description="read cycle plot from an access bench run")
parser.add_argument("run", help="access run folder, holding access_waveforms.txt and header.spice")
parser.add_argument("out", help="PNG to write")
arguments = parser.parse_args()

# waveforms
path = os.path.join(arguments.run, "access_waveforms.txt")
if not os.path.isfile(path):
    fail(f"{path} is missing")
with open(path, encoding="utf-8", errors="replace") as handle:
    header = handle.readline().split()
    if header != COLUMNS:
        fail(f"{path} has columns {header}, not {COLUMNS}")
    try:
        data = numpy.loadtxt(handle, ndmin=2)
    except ValueError as error:
        fail(f"{path} is garbled: {error}")
if data.shape[1] != len(COLUMNS) or data.shape[0] < 100:
    fail(f"{path} holds {data.shape[0]} rows of {data.shape[1]} values")
if not numpy.all(numpy.diff(data[:, 0]) > 0):
    fail(f"{path} has a time column that does not rise")
time = data[:, 0] * 1e9
rwl0, rwl1, sen, q, rbl, rbld = data[:, 1:].T

supply, temperature = conditions(os.path.join(arguments.run, "header.spice"))
half = supply / 2.0
corner = os.path.basename(os.path.normpath(arguments.run))


def crossings(values, rising):
    above = values >= half
    steps = numpy.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    return [time[i] + (half - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i]) for i in steps]


# The last read of row 0 holds a '1' and the read of row 1 after it a '0'. Both
# follow a read of the other value, so Q changes on each.
one_reads = crossings(rwl0, True)
zero_reads = crossings(rwl1, True)
if not one_reads:
    fail(f"{path}: RWL0 never rises")
one_read = one_reads[-1]
later = [start for start in zero_reads if start > one_read]
if not later:
    fail(f"{path}: no read of row 1 after the last read of row 0")
zero_read = later[0]

accesses = []
for read, rising in ((one_read, True), (zero_read, False)):
    edges = [edge for edge in crossings(q, rising) if read < edge < read + 15.0]
    if not edges:
        fail(f"{path}: Q does not switch within 15 ns of the read at {read:.1f} ns")
    accesses.append((read, edges[0]))

window = (time >= one_read - 3.0) & (time <= zero_read + 17.0)

# plot
plot, (word_axis, bit_axis, output_axis) = new_figure(nrows=3, sharex=True,
                                                        gridspec_kw={"height_ratios": [1, 1.3, 1]})
word_axis.plot(time[window], rwl0[window], label="RWL0 ('1')")
word_axis.plot(time[window], rwl1[window], label="RWL1 ('0')")
word_axis.plot(time[window], sen[window], label="SEN", color="tab:red", linestyle="--")
bit_axis.plot(time[window], rbl[window], label="RBL", color="tab:green")
bit_axis.plot(time[window], rbld[window], label="RBLD", color="tab:purple")
output_axis.plot(time[window], q[window], label="Q", color="black")

for read, edge in accesses:
    output_axis.annotate("", xy=(edge, half), xytext=(read, half),
                         arrowprops={"arrowstyle": "<->", "color": "tab:gray"})
    output_axis.text((read + edge) / 2.0, half + 0.08 * supply, f"{edge - read:.2f} ns",
                     ha="center", fontsize=8)

for axis, label in ((word_axis, "word line,\nSE (V)"), (bit_axis, "bit line (V)"), (output_axis, "Q (V)")):
    axis.set_ylabel(label)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper right", fontsize=8, ncol=3)
word_axis.set_ylim(-0.1, 1.45 * supply)
output_axis.set_ylim(-0.1, 1.3 * supply)
output_axis.set_xlabel("time (ns)")
plot.suptitle(f"Read cycle at {corner} ({condition_label(supply, temperature)}), extracted column, "
              "access bench")
plot.tight_layout()
save(plot, arguments.out)
