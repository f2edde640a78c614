"""Split of the trimmed drift into the core, the start-up, the replica and the mirrors."""

import argparse
import sys
from pathlib import Path

import numpy as np

from design import fits
from tilref.benches import BenchError, Ngspice, set_supply, set_trim
from tilref.measure import box_drift_ppm_per_c, trim_code

ROOT = fits.ROOT
BUILD = ROOT / "build" / "drift_split"
LEAVES = ("tilref_core", "tilref_startup", "tilref_mirror", "tilref_trim", "tilref_network",
          "tilref_branch")
SWEEP = (-40.0, 125.0, 5.0)

# name, process, resistors and capacitors, supply
CASES = [
    ("tt", "tt", "nom", 1.8),
    ("ss_cold", "ss", "low", 1.62),
    ("ff_hot", "ff", "high", 1.98),
    ("ff_lowv", "ff", "high", 1.62),
    ("ff_hot_lowr", "ff", "low", 1.98),
    ("ss_highr", "ss", "high", 1.62),
    ("tt_lowr", "tt", "low", 1.8),
    ("tt_highr", "tt", "high", 1.8),
]

DECK = """\
* tilref drift split: leaves wired as in tilref, with meters between them
.include corner.spice
{leaves}
.include {pins}
.include {enables}

.param vdd={vdd}
Vsup vsup 0 dc {vdd}
Vpd pdin 0 dc 0

* core, start-up and the itot and tsum links on their own meters
Vmcore vdd vddcore 0
Vmsu vdd vddstart 0
Vmit itotcore itot 0
Vmtsum tsumtrim tsum 0
Xcore vddcore 0 vgn vgp itotcore tilref_core
{startup}Xmirror vdd 0 pd vgp itot ngate ncasc tsum netin isrc isnk tilref_mirror
Xtrim vdd 0 pd ngate ncasc tsumtrim t0 t1 t2 t3 t4 t5 tilref_trim
Xnetwork vdd 0 pd vgp netin nleg pleg dn1 dn2 dn3 dp1 dp2 dp3 tilref_network
Xbranch1 vdd 0 pd e1 nleg pleg dn1 dp1 isrc1 isnk1 tilref_branch
Xbranch2 vdd 0 pd e2 nleg pleg dn2 dp2 isrc2 isnk2 tilref_branch
Xbranch3 vdd 0 pd e3 nleg pleg dn3 dp3 isrc3 isnk3 tilref_branch
Xsinkloads nsnk nsnk1 nsnk2 nsnk3 vdd bench_sink_loads
{nodeset}
.end
"""

COLUMNS = ("icore", "itot", "itsum", "isnk", "isrc", "isu")
VECTORS = "i(vmcore) i(vmit) i(vmtsum) i(vmsnk) i(vmsrc) i(vmsu)"


def write_deck(folder, process, res, vdd, startup=True, nodeset=""):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(fits.corner_header(process, res))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    leaves = "\n".join(f".include {ROOT / 'netlist' / (leaf + '.spice')}" for leaf in LEAVES)
    text = DECK.format(
        leaves=leaves, pins=ROOT / "benches" / "bench.inc", enables=ROOT / "benches" / "enables.inc",
        vdd=vdd, nodeset=nodeset,
        startup="Xstartup vddstart 0 vgn vgp pd tilref_startup\n" if startup else "")
    deck = folder / "split.sp"
    deck.write_text(text)
    return deck


def sweep(session, folder, name):
    path = folder / f"{name}.txt"
    path.unlink(missing_ok=True)
    session.run("destroy all", f"dc temp {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}", f"wrdata {path.name} {VECTORS}")
    table = fits.read_table(path, COLUMNS)
    expected = np.arange(SWEEP[0], SWEEP[1] + SWEEP[2] / 2, SWEEP[2])
    if table["temp"].size != expected.size or not np.allclose(table["temp"], expected):
        raise BenchError(f"{path.name} does not hold the sweep's temperatures")
    return {name: np.abs(values) if name != "temp" else values for name, values in table.items()}


def run_case(name, process, res, vdd, folder):
    """Sweeps at the trimmed code with and without the start-up attached."""
    deck = write_deck(folder / "with_startup", process, res, vdd)
    session = Ngspice(deck, deck.parent)
    try:
        session.run("option temp=27")
        set_supply(session, 1.8)
        session.run("destroy all", "op")
        reading, vgn, vgp = session.values("i(vmsnk)", "v(vgn)", "v(vgp)")
        offset = trim_code(abs(reading))
        set_supply(session, vdd)
        set_trim(session, offset, vdd)
        attached = sweep(session, deck.parent, "sweep")
    finally:
        session.close()

    # the core without its start-up, held in the running state from the first point
    nodeset = f".nodeset v(vgn)={vgn:.4f} v(vgp)={vgp - 1.8 + vdd:.4f}"
    deck = write_deck(folder / "without_startup", process, res, vdd, startup=False, nodeset=nodeset)
    session = Ngspice(deck, deck.parent)
    try:
        set_trim(session, offset, vdd)
        detached = sweep(session, deck.parent, "sweep")
    finally:
        session.close()
    return offset, attached, detached


def figures(attached, detached):
    temp = attached["temp"]
    core = attached["icore"] - attached["itot"]
    core_alone = detached["icore"] - detached["itot"]

    def box(values):
        return box_drift_ppm_per_c(temp, values)

    replica = attached["itot"] / core
    return {
        "core alone": box(core_alone),
        "core with start-up": box(core),
        "replica It'": box(attached["itot"]),
        "trim output": box(attached["itsum"]),
        "sink": box(attached["isnk"]),
        "source": box(attached["isrc"]),
        "It'/It": box(replica),
        "trim/It'": box(attached["itsum"] / attached["itot"]),
        "sink/trim": box(attached["isnk"] / attached["itsum"]),
        "source/trim": box(attached["isrc"] / attached["itsum"]),
        "replica error at 27 C (%)": (float(np.interp(27.0, temp, replica)) - 1) * 100,
        "replica error span (%)": float(np.ptp(replica) * 100),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m design.drift_split")
    parser.add_argument("cases", nargs="*", help="case names (default: all)")
    args = parser.parse_args(argv)
    chosen = [case for case in CASES if not args.cases or case[0] in args.cases]
    if not chosen:
        print(f"drift_split: no case named {args.cases}", file=sys.stderr)
        return 2

    rows = []
    for name, process, res, vdd in chosen:
        offset, attached, detached = run_case(name, process, res, vdd, BUILD / name)
        rows.append((name, offset, figures(attached, detached)))

    labels = list(rows[0][2])
    print("box drift in ppm/C over -40 to 125 C at the trimmed code (schematic)")
    print(f"{'':28s}" + "".join(f"{name:>12s}" for name, _, _ in rows))
    print(f"{'trim code e':28s}" + "".join(f"{offset:12d}" for _, offset, _ in rows))
    for label in labels:
        print(f"{label:28s}" + "".join(f"{values[label]:12.1f}" if "%" not in label
                                         else f"{values[label]:12.3f}" for _, _, values in rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
