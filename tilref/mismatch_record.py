"""Write the record page of a trim run over mismatch samples."""

import argparse
import math
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

from tilref.benches import LEAVES

WIDTH = 90
FIGURES = ("sink_error_pct", "source_error_pct", "source_sink_pct")
SAMPLE_FOLDER = re.compile(r"^(?P<where>.+)_sample_(?P<number>\d+)$")
SEED = re.compile(r"^\.option\b[^\n]*?\sseed\s*=\s*(\d+)(?:\s|$)", re.MULTILINE)
CONDITION = re.compile(r"^\*\s*(?P<condition>.+?)\s+sample\s+\d+\s*$")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
NETLISTS = re.compile(r"^Not a sign-off\. Schematic of (?P<cells>[^;]+);")
OVER_SAMPLES = re.compile(r"sample \d+; \d+ values from|of \d+ samples")


class RecordError(Exception):
    pass


def read_run(folder):
    """Figures, seed and condition of one sample's run folder."""
    log = folder / "command.log"
    header = folder / "header.spice"
    for path in (log, header):
        if not path.is_file():
            raise RecordError(f"{path} is missing")

    figures = {}
    for number, line in enumerate(log.read_text().splitlines(), 1):
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise RecordError(f"{log}:{number}: unparsed line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise RecordError(f"{log}:{number}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{log}:{number}: {match.group(1)} is not finite")
        figures[match.group(1)] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RecordError(f"{log} lacks {', '.join(missing)}")

    text = header.read_text()
    seed = SEED.search(text)
    condition = CONDITION.match(text.splitlines()[0]) if text else None
    if not seed or not condition:
        raise RecordError(f"{header} names no seed or no condition")
    return figures, int(seed.group(1)), condition.group("condition")


def read_samples(bench_folder, count):
    """Every sample run of one condition, numbered 1 to count."""
    runs = {}
    wheres = set()
    for folder in Path(bench_folder).iterdir():
        match = SAMPLE_FOLDER.match(folder.name)
        if folder.is_dir() and match:
            wheres.add(match.group("where"))
            runs[int(match.group("number"))] = read_run(folder)
    if len(wheres) > 1:
        raise RecordError(f"{bench_folder} holds samples of {sorted(wheres)}, expected one condition")
    if sorted(runs) != list(range(1, count + 1)):
        raise RecordError(f"{bench_folder} holds {len(runs)} sample runs, expected 1 to {count}")
    conditions = {condition for _, _, condition in runs.values()}
    if len(conditions) != 1:
        raise RecordError(f"the samples ran at {sorted(conditions)}")
    return [runs[number] for number in range(1, count + 1)]


def statistics(runs):
    """Least, greatest and spread (sample sigma, n - 1) of each figure."""
    table = {}
    for name in FIGURES:
        values = np.array([figures[name] for figures, _, _ in runs])
        table[name] = (float(values.min()), float(values.max()), float(values.std(ddof=1)))
    return table


def verdict_lines(sim_output):
    """signoff's lines on the rows that judge every sample."""
    lines = [line.strip() for line in Path(sim_output).read_text().splitlines()
             if line.startswith("row ") and OVER_SAMPLES.search(line)]
    if not lines:
        raise RecordError(f"{sim_output} holds no row verdict over samples")
    return lines


def netlists(sim_output):
    """The leaves simulated from their schematics, and those from their extracted layouts."""
    found = [NETLISTS.match(line.strip()) for line in Path(sim_output).read_text().splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise RecordError(f"{sim_output} does not say once which netlists it simulated")
    schematic = [cell.strip() for cell in found[0].group("cells").split(",")]
    unknown = [cell for cell in schematic if cell not in LEAVES]
    if unknown:
        raise RecordError(f"{sim_output} names {unknown}, not leaves of tilref")
    return schematic, [cell for cell in LEAVES if cell not in schematic]


def netlist_words(schematic, extracted):
    parts = []
    if schematic:
        parts.append("the schematic of " + ", ".join(schematic))
    if extracted:
        parts.append("the extracted layout of " + ", ".join(extracted))
    return " and ".join(parts)


def page(runs, table, verdicts, command, simulated):
    seeds = [seed for _, seed, _ in runs]
    condition = runs[0][2]
    rows = []
    for name in FIGURES:
        low, high, sigma = table[name]
        rows += [f"   * - {name}", f"     - {low:+.3f}", f"     - {high:+.3f}", f"     - {sigma:.3f}"]
    opening = (f"This page is written by ``make trim300`` and records one run of the trim command "
               f"bench, ``{command}``, on {netlist_words(*simulated)}. Every sample is read once at "
               "mid-scale, trimmed with the code computed from that reading, and measured at that "
               f"code. The run holds {len(runs)} mismatch samples at {condition}, seeds {min(seeds)} "
               f"to {max(seeds)}.")
    lines = [
        "Trim error over mismatch samples",
        "================================",
        "",
        textwrap.fill(opening, WIDTH, break_long_words=False, break_on_hyphens=False),
        "",
        "The sink error and the source error are taken from 10 uA, and source_sink_pct is",
        "source/sink - 1 at the trimmed code, all in percent. Sigma is the sample deviation.",
        "",
        ".. list-table:: Trimmed outputs",
        "   :header-rows: 1",
        "",
        "   * - Figure (%)",
        "     - Least",
        "     - Greatest",
        "     - Sigma",
        *rows,
        "",
        "signoff's verdicts in the same run, on the rows that judge these samples:",
        "",
        "::",
        "",
        *(f"   {line}" for line in verdicts),
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tilref.mismatch_record")
    parser.add_argument("bench_folder", type=Path, help="signoff's run folder of the trim bench")
    parser.add_argument("sim_output", type=Path, help="what signoff sim printed for the run")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        if not args.bench_folder.is_dir():
            raise RecordError(f"{args.bench_folder} is missing")
        runs = read_samples(args.bench_folder, args.samples)
        text = page(runs, statistics(runs), verdict_lines(args.sim_output), args.command,
                    netlists(args.sim_output))
    except (RecordError, OSError) as error:
        print(f"tilref.mismatch_record: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
