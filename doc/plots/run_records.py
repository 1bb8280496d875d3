"""Reading of bench run folders and the common figure set-up of the datasheet plots."""
import os
import re
import sys

try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
except ImportError:
    sys.exit("error: matplotlib is missing (python3 -m pip install matplotlib)")

# 800 x 500 px
FIGURE_SIZE = (8.0, 5.0)
DPI = 100
LARGEST_PNG = 150 * 1024

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def fail(message):
    sys.exit(f"error: {message}")


def number(text, where):
    try:
        return float(text)
    except ValueError:
        fail(f"{where}: '{text}' is not a number")


def read_text(path):
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read()


# command.log of a Tcl bench: every line is "name = value"
def read_figures(path):
    figures = {}
    for index, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            fail(f"{path} line {index} is garbled: {line}")
        name, value = match.groups()
        figures[name] = number(value, f"{path} line {index}")
    if not figures:
        fail(f"{path} holds no figure")
    return figures


def figure(figures, name, path):
    if name not in figures:
        fail(f"{path} has no line {name}")
    return figures[name]


# supply and temperature from the deck header of a run
def conditions(path):
    text = read_text(path)
    supply = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    temperature = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not supply or not temperature:
        fail(f"{path} gives no .param vdd or no .temp line")
    return number(supply.group(1), path), number(temperature.group(1), path)


def condition_label(supply, temperature):
    return f"{supply:g} V, {temperature:g} C"


# numbered sample folders PREFIX_sample_1 to PREFIX_sample_COUNT, exactly
def sample_folders(folder, prefix, count):
    if not os.path.isdir(folder):
        fail(f"run folder {folder} is missing")
    pattern = re.compile(rf"^{re.escape(prefix)}_sample_(\d+)$")
    found = sorted(int(match.group(1)) for match in map(pattern.match, os.listdir(folder)) if match)
    expected = list(range(1, count + 1))
    if found != expected:
        fail(f"{folder} holds {prefix} samples {found or 'none'}, not 1 to {count}")
    return [(sample, os.path.join(folder, f"{prefix}_sample_{sample}")) for sample in expected]


def new_figure(**options):
    return pyplot.subplots(figsize=FIGURE_SIZE, dpi=DPI, **options)


def save(plot, path):
    try:
        plot.savefig(path, dpi=DPI)
    except OSError as error:
        fail(f"cannot write {path}: {error.strerror}")
    pyplot.close(plot)
    size = os.path.getsize(path)
    if size > LARGEST_PNG:
        fail(f"{path} is {size // 1024} kB, more than {LARGEST_PNG // 1024} kB")
