"""Trim and drift command benches, each in one ngspice session."""

import argparse
import os
import queue
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

from tilref.measure import (BRANCH_OUTPUTS, BRANCHES, CODE_MAX, OUTPUTS, TARGET_A, TRIM_BITS,
                            MeasureError, TrimRefused, box_drift_ppm_per_c, trim_bits,
                            trim_code, trim_law_steps, trim_word)

PROJECT = Path(__file__).resolve().parent.parent
TOP_NETLIST = PROJECT / "netlist" / "tilref.spice"
BENCH_PINS = PROJECT / "benches" / "bench.inc"
BENCH_ENABLES = PROJECT / "benches" / "enables.inc"
DECK = "tilref_bench.sp"
LOG = "ngspice.log"
SWEEP_FILE = "drift_sweep.txt"
BRANCH_SWEEP_FILE = "drift_branch_sweep.txt"
LAW_FILE = "trim_law.txt"
LEAVES = ("tilref_core", "tilref_startup", "tilref_mirror", "tilref_trim",
          "tilref_network", "tilref_branch")

# the meters of benches/bench.inc
METERS = {name: "i(vm" + name.replace("sink", "snk").replace("source", "src") + ")"
          for name in OUTPUTS}
BRANCH_SINK_NODES = tuple(f"v(isnk{branch})" for branch in BRANCHES)

READ_VDD = 1.8
READ_TEMP = 27.0
MID_SCALE = 32
SWEEP_START = -40.0
SWEEP_STOP = 125.0
SWEEP_STEP = 5.0
COMMAND_TIMEOUT_S = 300

DECK_TEXT = """\
* tilref {bench}: the whole circuit, outputs into their loads
.include {header}
.include {netlist}
.include {top}
.include {pins}
.include {enables}

* supply through its source resistance
Vsup vsup 0 dc {vdd}

* power-down pin, low
Vpd pdin 0 dc 0

Xdut vdd 0 pd t0 t1 t2 t3 t4 t5 e1 e2 e3 isrc isnk isrc1 isnk1 isrc2 isnk2 isrc3 isnk3 tilref

{loads}
.end
"""
SINK_LOADS = "Xsinkloads nsnk nsnk1 nsnk2 nsnk3 vdd bench_sink_loads"

# ngspice reports most failures on lines of its own, not through its exit code
FAILURE = re.compile(
    r"^(error|fatal)|aborted|doanalyses|timestep too small|no such vector",
    re.IGNORECASE)
PROMPT = re.compile(r"^ngspice \d+ -> ")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


def require_environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def signoff_inputs():
    """SIGNOFF_HEADER and SIGNOFF_NETLIST, checked to hold every leaf."""
    header = Path(require_environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(require_environment("SIGNOFF_NETLIST")).resolve()
    for path in (header, netlist, TOP_NETLIST, BENCH_PINS, BENCH_ENABLES):
        if not path.is_file():
            raise BenchError(f"{path} is missing")

    # signoff puts only the bench's listed cells in SIGNOFF_NETLIST
    defined = {name.lower() for name in SUBCKT.findall(netlist.read_text())}
    missing = [leaf for leaf in LEAVES if leaf not in defined]
    if missing:
        raise BenchError(
            f"SIGNOFF_NETLIST lacks {', '.join(missing)}, so the bench's cell "
            "must list every leaf of tilref")
    return header, netlist


def write_deck(bench, folder):
    header, netlist = signoff_inputs()

    deck = folder / DECK
    deck.write_text(DECK_TEXT.format(
        bench=bench, header=header, netlist=netlist, top=TOP_NETLIST,
        pins=BENCH_PINS, enables=BENCH_ENABLES, vdd=READ_VDD, loads=SINK_LOADS))
    return deck


class Ngspice:
    """An interactive ngspice on a pipe, one command batch at a time."""

    def __init__(self, deck, folder, log=LOG):
        environment = dict(os.environ)
        # Use the project's .spiceinit (one thread, hsa) unless signoff gave its own.
        environment.setdefault("SPICE_USERINIT_DIR", str(PROJECT))
        environment["OMP_NUM_THREADS"] = "1"

        self.log = open(folder / log, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=folder, env=environment,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.lines = queue.Queue()
        self.batch = 0
        threading.Thread(target=self._pump, daemon=True).start()
        self.run("set num_threads=1")

    def _pump(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def run(self, *commands):
        """Send commands and return their output once ngspice has done them."""
        self.batch += 1
        marker = f"@@tilref_batch_{self.batch}"
        try:
            self.process.stdin.write(
                "".join(f"{command}\n" for command in commands)
                + f"echo {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError("ngspice has exited") from None

        output = []
        while True:
            try:
                line = self.lines.get(timeout=COMMAND_TIMEOUT_S)
            except queue.Empty:
                raise BenchError(
                    f"ngspice gave no answer within {COMMAND_TIMEOUT_S} s "
                    f"to {'; '.join(commands)}") from None
            if line is None:
                raise BenchError("ngspice has exited")
            self.log.write(line)
            line = line.rstrip("\n")
            if line.strip() == marker:
                break
            output.append(line)

        for line in output:
            if FAILURE.search(PROMPT.sub("", line).strip()):
                raise BenchError(f"ngspice: {line.strip()}")
        return output

    def values(self, *names):
        """Print named vectors and return them as floats."""
        found = {}
        for line in self.run("print " + " ".join(names)):
            fields = PROMPT.sub("", line).split("=")
            if len(fields) == 2:
                found[fields[0].strip().lower()] = fields[1].strip()

        values = []
        for name in names:
            if name.lower() not in found:
                raise BenchError(f"ngspice printed no value for {name}")
            try:
                values.append(float(found[name.lower()]))
            except ValueError:
                raise BenchError(
                    f"ngspice printed {found[name.lower()]!r} for {name}") from None
        if not np.all(np.isfinite(values)):
            raise BenchError(f"ngspice printed {values} for {names}")
        return values

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()


def set_trim(session, offset, high_v):
    session.run(*(f"alter vt{bit} dc = {high_v * level}"
                  for bit, level in enumerate(trim_bits(offset))))


def set_supply(session, vdd):
    """Supply and the enables, which the host drives from the same supply."""
    session.run(f"alter vsup dc = {vdd}",
                *(f"alter ven{branch} dc = {vdd}" for branch in BRANCHES))


SETTLE_S = 300e-6


def output_currents(session):
    """Every output current in amperes at the present settings, by name."""
    output = session.run("destroy all", "op")
    if not any("Transient op started" in line for line in output):
        return dict(zip(OUTPUTS, session.values(*(METERS[name] for name in OUTPUTS))))

    # The fallback transient op can stop short of the mirror gates' settled values, so
    # the point is taken at the end of a transient that starts from it. A run that
    # starts in the zero-current state stays there, and the trim refuses it.
    print("tilref.benches: note: the operating point needed a transient op, so it is "
          f"taken {SETTLE_S * 1e6:g} us into a transient from it", file=sys.stderr)
    session.run("destroy all", f"tran {SETTLE_S / 100:g} {SETTLE_S:g}",
                *(f"let settled{index} = {METERS[name]}[length(time) - 1]"
                  for index, name in enumerate(OUTPUTS)))
    return dict(zip(OUTPUTS, session.values(*(f"settled{index}" for index in range(len(OUTPUTS))))))


def operating_point(session):
    """Main sink and source currents in amperes at the present settings."""
    currents = output_currents(session)
    return currents["sink"], currents["source"]


def trim(session):
    session.run(f"option temp={READ_TEMP}")
    set_supply(session, READ_VDD)
    set_trim(session, MID_SCALE, READ_VDD)
    reading, _ = operating_point(session)

    offset = trim_code(reading)
    set_trim(session, offset, READ_VDD)
    currents = output_currents(session)
    sink = currents["sink"]
    if not sink > 0:
        raise BenchError(f"the trimmed sink reads {sink:.4g} A")
    errors = {name: (currents[name] / TARGET_A - 1) * 100 for name in BRANCH_OUTPUTS}
    figures = {
        "trim_code": offset,
        "read_ua": reading * 1e6,
        "sink_error_pct": (sink / TARGET_A - 1) * 100,
        "source_error_pct": (currents["source"] / TARGET_A - 1) * 100,
        "source_sink_pct": (currents["source"] / sink - 1) * 100,
        "branch_error_high_pct": max(errors.values()),
        "branch_error_low_pct": min(errors.values()),
    }
    for name in BRANCH_OUTPUTS:
        figures[f"{name}_sink_pct"] = (currents[name] / sink - 1) * 100
    return figures


def read_temperature_sweep(path, count, step=SWEEP_STEP):
    """Temperature and one column per vector of a wrdata file of a temperature sweep."""
    expected = np.arange(SWEEP_START, SWEEP_STOP + step / 2, step)
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path.name} is unreadable: {error}") from None
    if table.shape != (expected.size, 2 * count):
        raise BenchError(
            f"{path.name} has shape {table.shape}, expected ({expected.size}, {2 * count})")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path.name} holds a value that is not finite")
    for column in range(0, 2 * count, 2):
        if not np.allclose(table[:, column], expected, atol=1e-6):
            raise BenchError(f"{path.name} does not hold the expected temperatures")
    return table[:, 0], [table[:, column] for column in range(1, 2 * count, 2)]


def read_sweep(path):
    temperature, (sink, source, isnk_v) = read_temperature_sweep(path, 3)
    return temperature, sink, source, isnk_v


def write_sweep(session, folder, name, *vectors, step=SWEEP_STEP):
    """Write vectors of the last temperature sweep to name and read them back."""
    path = folder / name
    path.unlink(missing_ok=True)
    session.run(f"wrdata {name} {' '.join(vectors)}")
    return read_temperature_sweep(path, len(vectors), step)


def temperature_sweep(session, folder, name, *vectors, step=SWEEP_STEP):
    """Sweep the temperature, write the vectors to name and read them back."""
    session.run("destroy all", f"dc temp {SWEEP_START} {SWEEP_STOP} {step}")
    return write_sweep(session, folder, name, *vectors, step=step)


def drift(session, folder):
    figures = trim(session)
    offset = figures["trim_code"]
    vdd = float(require_environment("SIGNOFF_VDD"))

    set_supply(session, vdd)
    set_trim(session, offset, vdd)
    temperature, (sink, source, isnk_v) = temperature_sweep(
        session, folder, SWEEP_FILE, "i(vmsnk)", "i(vmsrc)", "v(isnk)")
    _, columns = write_sweep(
        session, folder, BRANCH_SWEEP_FILE,
        *(METERS[name] for name in BRANCH_OUTPUTS), *BRANCH_SINK_NODES)
    currents, nodes = columns[:len(BRANCH_OUTPUTS)], [isnk_v] + columns[len(BRANCH_OUTPUTS):]
    branch_drift = [box_drift_ppm_per_c(temperature, current) for current in currents]
    return {
        "trim_code": offset,
        "sink_ppm_per_c": box_drift_ppm_per_c(temperature, sink),
        "source_ppm_per_c": box_drift_ppm_per_c(temperature, source),
        "branch_ppm_per_c": max(branch_drift),
        "isnk_v": float(min(np.min(node) for node in nodes)),
    }


def trim_bench(session, folder):
    return trim(session)


def write_law(path, codes, sink, source):
    lines = ["# e trim sink_ua source_ua"]
    for offset, sink_a, source_a in zip(codes, sink, source):
        lines.append(f"{offset} {trim_word(int(offset)):0{TRIM_BITS}b} "
                     f"{sink_a * 1e6:.6f} {source_a * 1e6:.6f}")
    path.write_text("\n".join(lines) + "\n")


def trim_law(session, folder):
    vdd = float(require_environment("SIGNOFF_VDD"))
    temperature = float(require_environment("SIGNOFF_TEMP"))
    # KLU cuts the gmin stepping that every op here needs by a sixth and moves
    # the currents by less than 1e-7. Source stepping is faster but fails at
    # ss_cold, and the transient op after it lands in the zero-current state.
    session.run("option klu", f"option temp={temperature}")
    set_supply(session, vdd)

    codes = np.arange(CODE_MAX + 1)
    sink = np.full(codes.size, np.nan)
    source = np.full(codes.size, np.nan)
    law = folder / LAW_FILE
    law.unlink(missing_ok=True)
    for offset in codes:
        set_trim(session, int(offset), vdd)
        sink[offset], source[offset] = operating_point(session)
    write_law(law, codes, sink, source)

    figures = {}
    for prefix, current in (("", sink), ("source_", source)):
        for name, value in trim_law_steps(codes, current).items():
            figures[prefix + name] = value
    for offset in (0, MID_SCALE, CODE_MAX):
        figures[f"sink_e{offset}_ua"] = sink[offset] * 1e6
    return figures


BENCHES = {"trim": trim_bench, "drift": drift, "trim_law": trim_law}


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tilref.benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)

    session = None
    try:
        folder = Path(require_environment("SIGNOFF_DIR")).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        deck = write_deck(args.bench, folder)
        session = Ngspice(deck, folder)
        figures = BENCHES[args.bench](session, folder)
    except TrimRefused as refusal:
        print(f"tilref.benches {args.bench}: trim refused, {refusal}",
              file=sys.stderr)
        return 1
    except (BenchError, MeasureError, OSError, ValueError) as error:
        print(f"tilref.benches {args.bench}: {error}", file=sys.stderr)
        return 1
    finally:
        if session is not None:
            session.close()

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
