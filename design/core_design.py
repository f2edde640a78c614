"""Seed sizes of the tilref core from fitted device coefficients, and the core's checks."""

import math
import pathlib
import re
import sys

import numpy as np
from scipy import optimize

from design import fits
from design import relations as rel
from design.relations import DesignRefused
from tilref.measure import box_drift_ppm_per_c

ROOT = fits.ROOT
BUILD = ROOT / "build" / "design"

CORE_NETLIST = ROOT / "netlist" / "tilref_core.spice"

# branch currents and M2 source voltage of the core at tt, 27 C, where the devices are fitted
FIT_POINT = dict(i1=2.2e-6, i2=2.7e-6, vsb2=0.636)
IT_TARGET = 5e-6
SIGMA = 2.0
HEADROOM_V = 1.50
SS_COLD = dict(process="ss", res="low", temp=-40.0, vdd=1.62)


# fixed-width res_high_po devices, as drawn
RESISTOR_WIDTHS = {"sky130_fd_pr__res_high_po_0p35": 0.35, "sky130_fd_pr__res_high_po_0p69": 0.69,
                   "sky130_fd_pr__res_high_po_1p41": 1.41, "sky130_fd_pr__res_high_po_2p85": 2.85,
                   "sky130_fd_pr__res_high_po_5p73": 5.73}
SCALABLE_RESISTOR = "sky130_fd_pr__res_high_po"
# end nets of each resistor chain
CHAINS = {"R1": ("nr1", "vss"), "R3": ("vdd", "ns3"), "R3r": ("vdd", "ns3r")}
INSTANCE = re.compile(r"^X(?P<name>M[1-4]|R1|R3r?)(?:_(?P<segment>\d+))?$")


def netlist_sizes(path=CORE_NETLIST):
    """Device sizes read from the core netlist, so the fits follow the circuit.

    A resistor is one device (XR1) or a series chain of equal segments (XR1_1 to XR1_N).
    Its sizes are the total length, the segment count and the width.
    """
    sizes = {}
    segments = {name: {} for name in CHAINS}
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        match = INSTANCE.match(fields[0]) if fields else None
        if not match:
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        name = match.group("name")
        if name.startswith("M"):
            if match.group("segment"):
                raise DesignRefused(f"{path}: {fields[0]} is not a core device name")
            sizes["w" + name[1]] = float(values["w"])
            sizes["l" + name[1]] = float(values["l"])
        else:
            number = int(match.group("segment") or 0)
            if number in segments[name]:
                raise DesignRefused(f"{path}: {fields[0]} appears twice")
            segments[name][number] = resistor_segment(fields, values, path)

    chains = {name: chain_sizes(name, found, path) for name, found in segments.items() if found}
    if "R3r" in chains and chains["R3r"] != chains.get("R3"):
        raise DesignRefused(f"{path}: R3r {chains['R3r']} differs from R3 {chains.get('R3')}")
    for name in ("R1", "R3"):
        if name in chains:
            total, count, width = chains[name]
            key = name[1:].lower()
            sizes.update({"lr" + key: total, "nr" + key: count, "wr" + key: width})

    missing = {"w1", "l1", "w2", "l2", "w3", "l3", "w4", "l4", "lr1", "lr3"} - set(sizes)
    if missing:
        raise DesignRefused(f"{path} lacks {sorted(missing)}")
    return sizes


def resistor_segment(fields, values, path):
    """Terminals, width and length of one res_high_po instance."""
    if len(fields) < 5:
        raise DesignRefused(f"{path}: {fields[0]} has too few fields")
    device = fields[4]
    if device in RESISTOR_WIDTHS:
        width = RESISTOR_WIDTHS[device]
    elif device == SCALABLE_RESISTOR and "w" in values:
        width = float(values["w"])
    else:
        raise DesignRefused(f"{path}: {fields[0]} is {device}, not a res_high_po the fits know")
    if "l" not in values:
        raise DesignRefused(f"{path}: {fields[0]} has no length")
    return fields[1], fields[2], width, float(values["l"])


def chain_sizes(name, found, path):
    """Total length, segment count and width of one resistor chain, checked end to end."""
    if 0 in found and len(found) > 1:
        raise DesignRefused(f"{path}: X{name} and X{name}_N segments together")
    count = len(found)
    if 0 not in found and sorted(found) != list(range(1, count + 1)):
        raise DesignRefused(f"{path}: {name} segments are not numbered 1 to {count}")

    shapes = {(width, length) for _, _, width, length in found.values()}
    if len(shapes) != 1:
        raise DesignRefused(f"{path}: {name} segments are not equal: {sorted(shapes)}")
    (width, length), = shapes

    # walk the chain from one end net to the other
    start, finish = CHAINS[name]
    links = {}
    for number, (a, b, _, _) in found.items():
        links.setdefault(a, []).append((number, b))
        links.setdefault(b, []).append((number, a))
    node, used = start, set()
    while node != finish:
        onward = [(number, other) for number, other in links.get(node, []) if number not in used]
        if len(onward) != 1:
            raise DesignRefused(f"{path}: {name} is not one series chain from {start} to {finish}")
        number, node = onward[0]
        used.add(number)
    if len(used) != count:
        raise DesignRefused(f"{path}: {name} has segments off its chain from {start} to {finish}")
    return count * length, count, width


def thesis_coefficients(fit):
    """Collect the coefficients that (4.13), (4.22), (4.35) and (4.36) use."""
    VTn, k_VTn, kk_VTn = fit["VTn"]
    return dict(
        VTn=VTn, k_VTn=k_VTn, kk_VTn=kk_VTn,
        k_mun=fit["betaa_M1"][1], k_munmun=fit["betaa_M1"][2],
        k_mup=fit["betaa_M3"][1], k_mupmup=fit["betaa_M3"][2],
        k_R1=fit["R1"][1], kk_R1=fit["R1"][2], k_R3=fit["R3"][1], k_R3R3=fit["R3"][2])


def seed(fit, It=IT_TARGET, sigma=SIGMA, a1=0.5, a5=0.5, a3=40.0):
    """Solve (4.4) and (4.13) for a2 and R1 at each m, take m at the least residual of the
    completed (4.22), then R3 from (4.26)."""
    c = thesis_coefficients(fit)
    mu_n_cox = fit["betaa_M1"][0] / a1
    beta_p = fit["betaa_M3"][0] / (2 * a3)

    def first_order(m):
        km = rel.k_m(sigma, m, c["k_mup"], c["k_R3"])

        def loop(log_a2):
            a2 = math.exp(log_a2)
            x = rel.x_term(m, a1, a5, a2)
            R1 = rel.r1_first_order(m, It, c["VTn"], x, a2, c["k_mun"], c["k_VTn"], c["k_R1"], km)
            return rel.lower_loop(It, m, mu_n_cox, a1, a5, a2, c["VTn"], R1)

        a2_least = 1.05 * m / (1 / math.sqrt(a1) + 1 / math.sqrt(a5)) ** 2
        low, high = math.log(max(0.3, a2_least)), math.log(200.0)
        if loop(low) * loop(high) > 0:
            return None
        log_a2 = optimize.brentq(loop, low, high)
        a2 = math.exp(log_a2)
        x = rel.x_term(m, a1, a5, a2)
        R1 = rel.r1_first_order(m, It, c["VTn"], x, a2, c["k_mun"], c["k_VTn"], c["k_R1"], km)
        return a2, x, R1, km

    def condition(m):
        """Residual of (4.22), k_ItIt and D = VTn A/B at one m, or None."""
        solved = first_order(m)
        if solved is None:
            return None
        a2, x, R1, km = solved
        kmm = rel.k_mm(sigma, m, c["k_mup"], c["k_R3"], c["k_mupmup"], c["k_R3R3"])
        residual = rel.second_order(m, x, a2, c["k_mun"], c["k_munmun"], c["k_VTn"], c["kk_VTn"],
                                    c["k_R1"], c["kk_R1"], km, kmm)
        top, bottom = rel.first_order_factors(m, x, a2, c["k_mun"], c["k_VTn"], c["k_R1"], km)
        return residual, rel.k_itit(residual, top, bottom), c["VTn"] * top / bottom, top, bottom, kmm

    def magnitude(m):
        found = condition(m)
        return math.inf if found is None else abs(found[0])

    # On this kit the completed residual keeps one sign, so we search for its least
    # magnitude rather than a root, and report the curvature it leaves.
    grid = np.linspace(1 / sigma + 0.05, 4.0, 80)
    search = [(m, condition(m)) for m in grid]
    search = [(m, found[0], found[1], found[2]) for m, found in search if found is not None]
    if not search:
        raise DesignRefused("no branch ratio m meets the first-order condition")
    best = int(np.argmin([abs(residual) for _, residual, _, _ in search]))
    span = (search[max(best - 1, 0)][0], search[min(best + 1, len(search) - 1)][0])
    refined = optimize.minimize_scalar(magnitude, bounds=span, method="bounded", options=dict(xatol=1e-6)).x
    # the bounded search stays just inside its span, so a least at the edge keeps the grid point
    m = refined if magnitude(refined) < abs(search[best][1]) else search[best][0]

    a2, x, R1, km = first_order(m)
    residual, k_ItIt, D, top, bottom, kmm = condition(m)
    R3 = rel.r3_upper(sigma, m, It / (1 + m), beta_p, a3)
    return dict(m=m, residual=residual, k_ItIt=k_ItIt, D=D, search=search,
                term_VTn=2 * c["kk_VTn"], term_R1=-top / bottom * 2 * c["kk_R1"], A=top, B=bottom,
                sigma=sigma, a1=a1, a5=a5, a2=a2, a3=a3, a4=a3 / sigma,
                x=x, R1=R1, R3=R3, k_m=km, k_mm=kmm, It=It, **c)


def curvature_box_ppm(k_itit, peak=None):
    """Box drift of It = It0 (1 + k_ItIt (T - peak)^2 / 2) over the drift sweep, peak centred
    if not given."""
    temperatures = np.arange(-40.0, 125.1, 5.0)
    if peak is None:
        peak = (temperatures[0] + temperatures[-1]) / 2
    return box_drift_ppm_per_c(temperatures, 1 + 0.5 * k_itit * (temperatures - peak) ** 2)


def operating_point(params):
    """Branch currents I1, I2 of the square-law core with per-device fits at one temperature."""
    vt1, ba1 = params["M1"]
    vt5, ba5 = params["M5"]
    vt2, ba2 = params["M2"]
    vt4, ba4 = params["M4"]
    vt3, ba3 = params["M3"]

    def equations(logs):
        I1, I2 = np.exp(logs)
        loop = (vt1 + math.sqrt(2 * I1 / ba1) + vt5 + math.sqrt(2 * I1 / ba5)
                - vt2 - math.sqrt(2 * I2 / ba2) - I2 * params["R1"])
        upper = vt4 + math.sqrt(2 * I2 / ba4) - vt3 - math.sqrt(2 * I1 / ba3) - I1 * params["R3"]
        return [loop, upper]

    solution, info, flag, message = optimize.fsolve(
        equations, np.log([FIT_POINT["i1"], FIT_POINT["i2"]]), full_output=True)
    if flag != 1 or max(abs(v) for v in equations(solution)) > 1e-6:
        raise DesignRefused(f"no operating point: {message}")
    return tuple(float(v) for v in np.exp(solution))


def branch_sums(params, I1, I2):
    """Supply each core branch needs, volts."""
    vt1, ba1 = params["M1"]
    vt4, ba4 = params["M4"]
    vt2, ba2 = params["M2"]
    vt3, ba3 = params["M3"]
    vgs1 = vt1 + math.sqrt(2 * I1 / ba1)
    vsg4 = vt4 + math.sqrt(2 * I2 / ba4)

    # The square-law overdrive overstates the saturation voltage in moderate
    # inversion, so the model's own vdsat at the sweep current is used.
    vsd3_sat = params["vdsat3"]
    vds2_sat = params["vdsat2"]
    D = I2 * params["R1"]
    return dict(branch1=I1 * params["R3"] + vsd3_sat + 2 * vgs1,
                branch2=vsg4 + vds2_sat + D, D=D, vsd3_sat=vsd3_sat, vds2_sat=vds2_sat)


def check_headroom(sums, limit=HEADROOM_V):
    worst = max(sums["branch1"], sums["branch2"])
    if worst > limit:
        raise DesignRefused(f"core needs {worst:.3f} V at ss_cold, over {limit:.2f} V")


def drift_curve(table, sizes):
    temperatures = np.arange(-40.0, 125.1, 5.0)
    totals = []
    for temp in temperatures:
        I1, I2 = operating_point(fits.value_at(table, sizes, temp))
        totals.append(I1 + I2)
    return temperatures, np.array(totals)


def slope_ppm(temperatures, totals):
    slope = np.polyfit(temperatures, totals, 1)[0]
    return slope / np.interp(27.0, temperatures, totals) * 1e6


def main(argv=None):
    BUILD.mkdir(parents=True, exist_ok=True)
    netlist = pathlib.Path(argv[0]) if argv else CORE_NETLIST
    sizes = dict(netlist_sizes(netlist), **FIT_POINT)
    tables = {}
    for process, res in [("tt", "nom"), ("tt", "low"), ("tt", "high"), ("ss", "low")]:
        tables[(process, res)] = fits.run_sweep(sizes, process, res, BUILD / f"{process}_{res}")
    lines = []
    fit = fits.fit(tables[("tt", "nom")], sizes)

    lines.append("Fits at tt, nominal resistors, -40 to 125 C (value at 27 C, k, kk)")
    for name, (value, k1, k2) in fit.items():
        lines.append(f"  {name:9s} {value:11.4g}  k {k1 * 1e6:9.1f} ppm/C  kk {k2 * 1e6:8.3f} ppm/C^2")

    design = seed(fit)
    lines.append("Seed from (4.4), (4.13), (4.22) with kk_VTn and kk_R1, (4.26)")
    for name in ["m", "sigma", "a2", "x", "R1", "R3", "k_m", "k_mm", "VTn", "k_VTn", "A", "B"]:
        lines.append(f"  {name:6s} {design[name]:.4g}")
    search = design["search"]
    lines.append(f"Second-order condition (4.22), least residual over m = {search[0][0]:.2f} to {search[-1][0]:.2f}")
    lines.append(f"  terms added to the thesis: 2 kk_VTn {design['term_VTn'] * 1e6:+.2f},"
                 f" -(A/B) 2 kk_R1 {design['term_R1'] * 1e6:+.2f} ppm/C^2")
    lines.append(f"  least residual {design['residual'] * 1e6:+.2f} ppm/C^2 at m = {design['m']:.3f},"
                 f" where D = VTn A/B = {design['D']:.3f} V at 27 C")
    lines.append(f"  curvature left k_ItIt {design['k_ItIt'] * 1e6:+.2f} ppm/C^2, box drift"
                 f" {curvature_box_ppm(design['k_ItIt'], 27.0):.0f} ppm/C with k_It = 0 at 27 C,"
                 f" {curvature_box_ppm(design['k_ItIt']):.0f} ppm/C centred")

    # D of the final sizes is what the headroom at ss_cold leaves room for
    params = fits.value_at(tables[("tt", "nom")], sizes, 27.0)
    I1, I2 = operating_point(params)
    D_final = I2 * params["R1"]
    within = [entry for entry in search if entry[3] <= D_final]
    if within:
        m_within, residual_within, k_within, D_within = min(within, key=lambda entry: abs(entry[1]))
        lines.append(f"  with D at most the final sizes' {D_final:.3f} V: least residual {residual_within * 1e6:+.2f}"
                     f" ppm/C^2 at m = {m_within:.2f} (D {D_within:.3f} V), k_ItIt {k_within * 1e6:+.2f} ppm/C^2,"
                     f" box drift {curvature_box_ppm(k_within, 27.0):.0f} ppm/C with k_It = 0 at 27 C,"
                     f" {curvature_box_ppm(k_within):.0f} ppm/C centred")
    else:
        lines.append(f"  no m of the search keeps D at most the final sizes' {D_final:.3f} V")
    seed_w2 = design["a2"] * sizes["l2"]
    lines.append("Seed against final sizes (final resistors from the sweep at 27 C)")
    lines.append(f"  W2/L2   seed {seed_w2:7.1f}/{sizes['l2']}  final {sizes['w2']}/{sizes['l2']}")
    lines.append(f"  R1 kOhm seed {design['R1'] / 1e3:7.1f}  final {fit['R1'][0] / 1e3:.1f}"
                 f" ({sizes['nr1']} x {sizes['lr1'] / sizes['nr1']:g}/{sizes['wr1']:g} um)")
    lines.append(f"  R3 kOhm seed {design['R3'] / 1e3:7.1f}  final {fit['R3'][0] / 1e3:.1f}"
                 f" ({sizes['nr3']} x {sizes['lr3'] / sizes['nr3']:g}/{sizes['wr3']:g} um)")

    lines.append("It slope and curvature of the final sizes, square-law core with fitted devices")
    for res in ["nom", "low", "high"]:
        temperatures, totals = drift_curve(tables[("tt", res)], sizes)
        lines.append(f"  tt, {res:4s} resistors: It(27 C) {np.interp(27, temperatures, totals) * 1e6:.3f} uA,"
                     f" slope {slope_ppm(temperatures, totals):+.1f} ppm/C,"
                     f" k_ItIt {fits.coefficients(temperatures, totals)[2] * 1e6:+.2f} ppm/C^2")

    params = fits.value_at(tables[("ss", "low")], sizes, SS_COLD["temp"])
    I1, I2 = operating_point(params)
    sums = branch_sums(params, I1, I2)
    lines.append(f"Headroom at ss_cold (ss, 1.62 V, -40 C, low resistors): I1 {I1 * 1e6:.3f} uA, I2 {I2 * 1e6:.3f} uA")
    lines.append(f"  branch 1  I1*R3 + VSD3,sat + VGS5 + VGS1 = {sums['branch1']:.3f} V")
    lines.append(f"  branch 2  VSG4 + VDS2,sat + D = {sums['branch2']:.3f} V (D {sums['D']:.3f} V)")
    lines.append(f"  saturation voltages  VDS2,sat {sums['vds2_sat']:.3f} V  VSD3,sat {sums['vsd3_sat']:.3f} V")
    lines.append("Simulated core alone (schematic), box drift of It over -40 to 125 C")
    lines.append("  corner               It(27 C)  box ppm/C  slope ppm/C  k_ItIt ppm/C^2"
                 "  VSG4  VDS2  VSD3 at the coldest point")
    for label, process, res, vdd in [("tt, nominal R", "tt", "nom", 1.8), ("tt, low R", "tt", "low", 1.8),
                                     ("tt, high R", "tt", "high", 1.8), ("ss_cold", "ss", "low", 1.62),
                                     ("ff_hot", "ff", "high", 1.98)]:
        core = fits.run_core(netlist, process, res, vdd, BUILD / f"core_{process}_{res}")
        it = core["itot"]
        box = box_drift_ppm_per_c(core["temp"], it)
        vsg4 = vdd - core["vgp"][0]
        vds2 = core["vgp"][0] - core["nr1"][0]
        vsd3 = core["ns3"][0] - core["vgn"][0]
        curvature = fits.coefficients(core["temp"], it)[2]
        lines.append(f"  {label:18s} {np.interp(27, core['temp'], it) * 1e6:8.3f} uA {box:8.0f} "
                     f"{slope_ppm(core['temp'], it):+11.0f} {curvature * 1e6:+14.2f} "
                     f"{vsg4:7.3f} {vds2:5.3f} {vsd3:5.3f}")
    text = "\n".join(lines)
    print(text)
    (BUILD / "report.txt").write_text(text + "\n")
    try:
        check_headroom(sums)
    except DesignRefused as refusal:
        print(f"REFUSED: {refusal}")
        return 1
    print(f"headroom: both branches within {HEADROOM_V:.2f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
