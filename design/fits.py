"""Temperature coefficients of the core devices, fitted from ngspice sweeps."""

import math
import os
import pathlib
import shutil
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
SWEEP_DECK = ROOT / "design" / "sweeps" / "devices.sp"
T0 = 27.0
COLUMNS = ["vgs1a", "vgs1b", "vgs2a", "vgs2b", "vsg4a", "vsg4b", "vsg3a", "vsg3b", "vr1", "vr3", "vdsat2", "vdsat3"]

# device, its two sweep columns (at half and twice its current), and the current it carries
DEVICES = [("M1", "vgs1a", "vgs1b", "i1"), ("M2", "vgs2a", "vgs2b", "i2"),
           ("M4", "vsg4a", "vsg4b", "i2"), ("M3", "vsg3a", "vsg3b", "i1")]

RESCAP = {"nom": "res_typical__cap_typical", "low": "res_low__cap_low", "high": "res_high__cap_high"}


class SweepError(RuntimeError):
    pass


def corner_header(process, res):
    lib = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {lib}/continuous/parameters_fet_{process}.spice",
             f".include {lib}/continuous/parameters_res_{res}.spice",
             f".include {lib}/continuous/parameters_cap_{res}.spice"]
    for part in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]:
        lines.append(f".include {lib}/continuous/models_{part}.spice")
    lines += [f".include {lib}/corners/{process}.spice",
              f".include {lib}/corners/{process}/specialized_cells.spice",
              f".include {lib}/rescap/{RESCAP[res]}.spice",
              f".include {lib}/rescap/{RESCAP[res]}__lin.spice"]
    return "\n".join(lines) + "\n"


def simulate(deck, folder, process, res, files):
    """Run one committed deck in its own folder with the corner header and extra include files."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(corner_header(process, res))
    for name, text in files.items():
        (folder / name).write_text(text)
    shutil.copy(deck, folder / deck.name)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        raise SweepError(f"{deck.name} at {process}/{res} failed, see {folder}")
    return folder


def run_sweep(sizes, process, res, folder):
    """Run the committed sweep deck at one corner and return its parsed table."""
    sizes_text = "".join(f".param {name}={value:.6g}\n" for name, value in sizes.items())
    folder = simulate(SWEEP_DECK, folder, process, res, {"sizes.spice": sizes_text})
    return read_sweep(folder / "sweep.txt")


def read_sweep(path):
    """The device sweep's table: temperature and one entry per column of COLUMNS."""
    return read_table(path, COLUMNS)


def read_table(path, columns):
    """Parse wrdata output of a temperature sweep, each column after its own copy of the sweep."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SweepError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise SweepError(f"{path}:{number}: not a number row")
        if len(values) != 2 * len(columns):
            raise SweepError(f"{path}:{number}: {len(values)} fields, expected {2 * len(columns)}")
        rows.append(values)
    if len(rows) < 5:
        raise SweepError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path}: non-finite value")
    temperature = data[:, 0]
    if np.any(np.diff(temperature) <= 0) or np.any(data[:, 0::2] != temperature[:, None]):
        raise SweepError(f"{path}: temperature column is not one rising sweep")
    table = {"temp": temperature}
    for index, name in enumerate(columns):
        table[name] = data[:, 2 * index + 1]
    return table


def square_law(vgs_a, vgs_b, current):
    """Threshold and gain factor beta*a (I = beta*a*(VGS - VT)^2 / 2) from readings at I/2 and 2I."""
    current_a, current_b = current / 2, 2 * current
    step = vgs_b - vgs_a
    if np.any(step <= 0):
        raise SweepError("gate voltage does not rise with current")
    beta_a = 2 * (math.sqrt(current_b) - math.sqrt(current_a)) ** 2 / step ** 2
    threshold = vgs_a - np.sqrt(2 * current_a / beta_a)
    return threshold, beta_a


def coefficients(temperature, value):
    """First and second-order coefficients at T0: k_v = dv/(v dT) and k_vv = dk_v/dT."""
    delta = temperature - T0
    c2, c1, c0 = np.polyfit(delta, value, 2)
    k1 = c1 / c0
    k2 = 2 * c2 / c0 - k1 ** 2
    return c0, k1, k2


def fit(table, sizes):
    """Fit table of the core devices: value at T0 and k, kk for each quantity."""
    temperature = table["temp"]
    result = {}
    thresholds = {}
    for device, a, b, current in DEVICES:
        threshold, beta_a = square_law(table[a], table[b], sizes[current])
        thresholds[device] = threshold
        result[f"VT_{device}"] = coefficients(temperature, threshold)
        result[f"betaa_{device}"] = coefficients(temperature, beta_a)
    result["VT_M5"] = result["VT_M1"]
    result["betaa_M5"] = result["betaa_M1"]

    # VTn = VT1 + VT5 - VT2 as one curve, for its second-order coefficient
    result["VTn"] = coefficients(temperature, 2 * thresholds["M1"] - thresholds["M2"])

    result["R1"] = coefficients(temperature, resistance(table, sizes, "r1"))
    result["R3"] = coefficients(temperature, resistance(table, sizes, "r3"))
    return result


def resistance(table, sizes, name):
    """Chain resistance from the sweep of one segment, which carries the branch current."""
    current = sizes["i2"] if name == "r1" else sizes["i1"]
    return sizes["n" + name] * table["v" + name] / current


def value_at(table, sizes, temp):
    """Square-law parameters of every device at one temperature, for the headroom sums."""
    temperature = table["temp"]
    if not temperature[0] <= temp <= temperature[-1]:
        raise SweepError(f"{temp} C is outside the sweep")

    def at(name):
        return float(np.interp(temp, temperature, table[name]))

    out = {}
    for device, a, b, current in DEVICES:
        threshold, beta_a = square_law(at(a), at(b), sizes[current])
        out[device] = (float(threshold), float(beta_a))
    out["M5"] = out["M1"]
    out["R1"] = sizes["nr1"] * at("vr1") / sizes["i2"]
    out["R3"] = sizes["nr3"] * at("vr3") / sizes["i1"]
    out["vdsat2"] = at("vdsat2")
    out["vdsat3"] = at("vdsat3")
    return out


CORE_DECK = ROOT / "design" / "sweeps" / "core.sp"
CORE_COLUMNS = ["itot", "vgn", "vgp", "nr1", "ns3", "idd"]


def run_core(netlist, process, res, vdd, folder):
    """Simulate the core alone over temperature; returns its parsed table."""
    files = {"supply.spice": f".param vdd={vdd}\n", "core.spice": pathlib.Path(netlist).read_text()}
    folder = simulate(CORE_DECK, folder, process, res, files)
    table = read_table(folder / "core.txt", CORE_COLUMNS)
    table["itot"] = abs(table["itot"])
    table["idd"] = abs(table["idd"])
    return table
