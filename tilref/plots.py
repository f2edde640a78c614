"""Datasheet plots, simulated by signoff on the extracted core and start-up."""

import argparse
import csv
import io
import re
import shlex
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

PROJECT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/tilref.toml"
BENCHES = ("drift", "line", "compliance", "startup_ramp1us")
CORNERS = ("tt", "ss_cold", "ff_hot", "ff_lowv", "ff_hot_lowr")
STARTUP_CORNERS = ("tt", "ss_cold")
LAYOUT_PICTURES = (
    "doc/tilref_core.png", "doc/tilref_startup.png", "doc/tilref_mirror.png", "doc/tilref_trim.png")
NETLISTS = "Extracted core, start-up, mirror and trim, schematic network and branches"
SCHEMATIC_CELLS = {"tilref_network", "tilref_branch"}

WIDTH_IN = 8.0
HEIGHT_IN = 4.6
DPI = 100
SIZE_LIMIT_BYTES = 100_000
PALETTE_COLOURS = 128

SUPPLY_RANGE = (1.62, 1.98)
COMPLIANCE_WINDOW = (0.4, 1.4)
CORNER_VDD = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98, "ff_lowv": 1.62, "ff_hot_lowr": 1.98}
COMPLIANCE_MID_V = 0.9
STYLES = {"tt": "-", "ss_cold": "-", "ff_hot": "-", "ff_lowv": "--", "ff_hot_lowr": "-"}
CAPTION_WIDTH = 150


class PlotError(Exception):
    pass


def simulate(out, jobs):
    """Run the benches in signoff, and return its command line."""
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(CORNERS),
               "--samples", "0", "-j", str(jobs), "--out", str(out)]
    print("$", shlex.join(command), flush=True)
    result = subprocess.run(command, cwd=PROJECT, capture_output=True, text=True)
    (PROJECT / out).mkdir(parents=True, exist_ok=True)
    (PROJECT / out / "sim.txt").write_text(result.stdout + result.stderr)
    print(result.stdout, end="")
    print(result.stderr, end="", file=sys.stderr)
    if result.returncode != 0:
        raise PlotError(f"signoff sim ended with status {result.returncode}")
    check_netlists(result.stdout)
    return shlex.join(command)


def check_netlists(output):
    # The core and start-up are extracted unless signoff names them among the schematic cells.
    match = re.search(r"Schematic of ([\w, ]+?); runs in", output)
    if not match:
        raise PlotError("signoff sim did not say which cells it simulated as schematics")
    cells = {cell.strip() for cell in match[1].split(",")}
    if cells != SCHEMATIC_CELLS:
        raise PlotError(f"signoff sim simulated {', '.join(sorted(cells))} as schematics")


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=PROJECT,
                          capture_output=True, text=True)
    if head.returncode != 0:
        raise PlotError("git cannot name the commit")
    changes = subprocess.run(
        ["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc/*.png"],
        cwd=PROJECT, capture_output=True, text=True)
    if changes.returncode != 0:
        raise PlotError("git cannot list the local changes")
    name = head.stdout.strip()
    return f"{name} with local changes" if changes.stdout.strip() else name


def run_folder(out, bench, corner):
    folder = PROJECT / out / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing, so {bench} did not run at {corner}")
    return folder


def read_table(path, columns):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path} is garbled: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != columns:
        raise PlotError(f"{path} has {table.shape[0]} rows of {table.shape[1]} columns, "
                        f"expected {columns} columns")
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path} holds a value that is not finite")
    for column in range(2, columns, 2):
        if not np.array_equal(table[:, 0], table[:, column]):
            raise PlotError(f"{path} has two different sweep columns")
    return table


def read_figures(out):
    """Figures of the run by row and corner, from its values.csv."""
    path = PROJECT / out / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    figures = {}
    with open(path, newline="") as handle:
        for fields in list(csv.reader(handle))[1:]:
            if len(fields) != 5:
                raise PlotError(f"{path} has a garbled line: {','.join(fields)!r}")
            try:
                key = fields[0], fields[1].split()[0]
                value = float(fields[2])
            except (ValueError, IndexError):
                raise PlotError(f"{path} has a garbled line: {','.join(fields)!r}") from None
            if key in figures:
                raise PlotError(f"{path} gives {key[0]} twice at {key[1]}")
            figures[key] = value
    return figures


def figure(figures, row, corner):
    if (row, corner) not in figures:
        raise PlotError(f"values.csv lacks {row} at {corner}")
    return figures[row, corner]


def check_span(table, span, what, corner):
    if not (np.isclose(table[0, 0], span[0]) and np.isclose(table[-1, 0], span[1])):
        raise PlotError(f"the {what} sweep at {corner} does not span {span[0]} to {span[1]} V")


def load(out):
    """Every sweep and figure that the plots draw, read before any is drawn."""
    figures = read_figures(out)
    data = {"drift": {}, "line": {}, "compliance": {}, "startup": {}}
    for corner in CORNERS:
        data["drift"][corner] = (
            read_table(run_folder(out, "drift", corner) / "drift_sweep.txt", 6),
            figure(figures, "drift_sink_corners", corner))

        table = read_table(run_folder(out, "line", corner) / "line_sweep.txt", 4)
        check_span(table, SUPPLY_RANGE, "line", corner)
        data["line"][corner] = (table, {
            name: figure(figures, f"line_{name}_corners", corner) for name in ("sink", "source")})

        # main sink and the three branch sinks, forced from 0 V to the supply
        table = read_table(run_folder(out, "compliance", corner) / "compliance_sweep.txt", 8)
        check_span(table, (0.0, CORNER_VDD[corner]), "compliance", corner)
        data["compliance"][corner] = (table, figure(figures, "sink_compliance_corners", corner))

    for corner in STARTUP_CORNERS:
        data["startup"][corner] = (
            read_table(run_folder(out, "startup_ramp1us", corner) / "startup_wave.txt", 16),
            {name: figure(figures, f"startup_ramp1us_{name}_corners", corner)
             for name in ("sink", "source")})
    return data


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def new_plot(plt, columns=1):
    plot, axes = plt.subplots(1, columns, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI,
                              squeeze=False)
    return plot, list(axes[0])


def save(plt, plot, title, caption, path):
    plot.suptitle(f"{title}\n{NETLISTS}", fontsize=10.5)
    plot.text(0.01, 0.01, "\n".join(textwrap.wrap(caption, CAPTION_WIDTH)),
              fontsize=6.5, color="0.3", ha="left", va="bottom")
    plot.tight_layout(rect=(0, 0.06, 1, 1))
    # A 128-colour palette keeps the anti-aliased lines and brings a plot from
    # about 80 kB to 25 kB.
    from PIL import Image
    buffer = io.BytesIO()
    plot.savefig(buffer, format="png", dpi=DPI)
    plt.close(plot)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=PALETTE_COLOURS).save(path, optimize=True)
    size = path.stat().st_size
    if size > SIZE_LIMIT_BYTES:
        raise PlotError(f"{path} is {size} bytes, over {SIZE_LIMIT_BYTES}")
    shown = path.relative_to(PROJECT) if path.is_relative_to(PROJECT) else path
    print(f"wrote {shown} ({size // 1000} kB)")


def drift_plot(plt, data, caption, doc):
    plot, (axes,) = new_plot(plt)
    for corner, (table, drift) in data.items():
        axes.plot(table[:, 0], table[:, 1] * 1e6, STYLES[corner],
                  label=f"{corner} ({drift:.0f} ppm/C)")
    axes.set_title("Trimmed at 27 C and 1.8 V, swept at the supply of each corner", fontsize=9)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Sink current (uA)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, title="Corner (box drift)", title_fontsize=8)
    save(plt, plot, "Trimmed sink current against temperature", caption,
         doc / "tilref_drift.png")


def line_plot(plt, data, caption, doc):
    plot, axes = new_plot(plt, 2)
    for side, (name, column) in zip(axes, (("sink", 1), ("source", 3))):
        for corner, (table, slopes) in data.items():
            side.plot(table[:, 0], table[:, column] * 1e6, STYLES[corner],
                      label=f"{corner} ({slopes[name]:.2f} %/V)")
        side.set_title(f"{name.capitalize()} output", fontsize=10)
        side.set_xlabel("Supply at the source (V)")
        side.set_ylabel(f"{name.capitalize()} current (uA)")
        side.grid(True, alpha=0.3)
        side.legend(fontsize=7, title="Corner (line)", title_fontsize=7,
                    loc="lower right", bbox_to_anchor=(1, 0.08))
    save(plt, plot, "Output current against supply at trim 000000", caption,
         doc / "tilref_line.png")


def compliance_plot(plt, data, caption, doc):
    plot, (absolute, relative) = new_plot(plt, 2)
    for corner, (table, change) in data.items():
        voltage, current = table[:, 0], table[:, 1]
        middle = np.interp(COMPLIANCE_MID_V, voltage, current)
        if corner == "tt":
            absolute.plot(voltage, current * 1e6, color="C0")
        relative.plot(voltage, (current / middle - 1) * 100, STYLES[corner],
                      label=f"{corner} ({change:.3f}%)")

    absolute.set_title("tt", fontsize=10)
    absolute.set_ylabel("Sink current (uA)")
    absolute.ticklabel_format(axis="y", useOffset=False)
    for side in (absolute, relative):
        side.axvspan(*COMPLIANCE_WINDOW, color="0.92", label="0.4 to 1.4 V window")
    relative.set_ylim(-2, 0.5)
    relative.set_title(f"Change from the current at {COMPLIANCE_MID_V} V", fontsize=10)
    relative.set_ylabel("Change (%)")
    relative.legend(fontsize=7, title="Corner (compliance)", title_fontsize=7)
    for side in (absolute, relative):
        side.set_xlabel("isnk voltage (V)")
        side.grid(True, alpha=0.3)
    save(plt, plot, "Sink current against its voltage at trim 000000", caption,
         doc / "tilref_compliance.png")


def startup_plot(plt, data, caption, doc):
    plot, axes = new_plot(plt, len(data))
    for side, (corner, (table, settle)) in zip(axes, data.items()):
        time_us = table[:, 0] * 1e6
        for name, column in (("sink", 1), ("source", 3)):
            line, = side.plot(time_us, np.abs(table[:, column]) * 1e6,
                              label=f"{name}, settled {settle[name]:.1f} us after the ramp")
            side.axvline(1 + settle[name], color=line.get_color(), linestyle=":", linewidth=1)
        for name, column in (("branch 1 sink", 5), ("branch 1 source", 7)):
            side.plot(time_us, np.abs(table[:, column]) * 1e6, linestyle="--", linewidth=1,
                      label=name)
        side.axvspan(0, 1, color="0.85", label="supply ramp")
        side.set_title(corner, fontsize=10)
        side.set_xlabel("Time from the start of the ramp (us)")
        side.set_ylabel("Output current (uA)")
        side.grid(True, alpha=0.3)
        side.legend(fontsize=7, loc="lower right")
    save(plt, plot, "Start-up after a 1 us supply ramp at trim 000000, every branch on", caption,
         doc / "tilref_startup_ramp.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tilref.plots")
    parser.add_argument("--out", default="build/plots", help="signoff's run folder")
    parser.add_argument("--doc", default="doc", help="folder of the PNGs")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true",
                        help="plot the runs already in OUT rather than simulating")
    args = parser.parse_args(argv)
    out = PROJECT / args.out
    doc = PROJECT / args.doc

    try:
        for picture in LAYOUT_PICTURES:
            if not (PROJECT / picture).is_file():
                raise PlotError(f"{picture} is missing, so make pictures has not run")
        if args.reuse:
            for path in (out / "command.txt", out / "sim.txt"):
                if not path.is_file():
                    raise PlotError(f"{path} is missing, so there is no run to reuse")
            command, name = (out / "command.txt").read_text().splitlines()[:2]
            check_netlists((out / "sim.txt").read_text())
        else:
            name = commit()
            command = simulate(args.out, args.jobs)
            (out / "command.txt").write_text(f"{command}\n{name}\n")

        data = load(out)
        plt = pyplot()
        caption = (f"make plots on commit {name}: {command}. Figures in the legends are "
                   "signoff's from the same run.")
        drift_plot(plt, data["drift"], caption, doc)
        line_plot(plt, data["line"], caption, doc)
        compliance_plot(plt, data["compliance"], caption, doc)
        startup_plot(plt, data["startup"], caption, doc)
    except (PlotError, OSError) as error:
        print(f"tilref.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
