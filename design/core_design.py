"""Seed sizes of the tilref core from fitted device coefficients, and the core's checks."""

import math
import pathlib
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
SHEET_OHM = 325.0
IT_TARGET = 5e-6
SIGMA = 2.0
HEADROOM_V = 1.50
SS_COLD = dict(process="ss", res="low", temp=-40.0, vdd=1.62)


def netlist_sizes(path=CORE_NETLIST):
    """Device sizes read from the core netlist, so the fits follow the circuit."""
    sizes = {}
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("X"):
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        name = fields[0][1:]
        if name in ("M1", "M2", "M3", "M4"):
            sizes["w" + name[1]] = float(values["w"])
            sizes["l" + name[1]] = float(values["l"])
        elif name in ("R1", "R3"):
            sizes["lr" + name[1]] = float(values["l"])
    missing = {"w1", "l1", "w2", "l2", "w3", "l3", "w4", "l4", "lr1", "lr3"} - set(sizes)
    if missing:
        raise DesignRefused(f"{path} lacks {sorted(missing)}")
    return sizes


def thesis_coefficients(fit):
    """Collect the coefficients that (4.13), (4.22), (4.35) and (4.36) use."""
    vt1, k1, kk1 = fit["VT_M1"]
    vt5, k5, kk5 = fit["VT_M5"]
    vt2, k2, kk2 = fit["VT_M2"]
    VTn = vt1 + vt5 - vt2
    return dict(
        VTn=VTn,
        k_VTn=(vt1 * k1 + vt5 * k5 - vt2 * k2) / VTn,
        k_mun=fit["betaa_M1"][1], k_munmun=fit["betaa_M1"][2],
        k_mup=fit["betaa_M3"][1], k_mupmup=fit["betaa_M3"][2],
        k_R1=fit["R1"][1], k_R3=fit["R3"][1], k_R3R3=fit["R3"][2])


def seed(fit, It=IT_TARGET, sigma=SIGMA, a1=0.5, a5=0.5, a3=40.0):
    """Solve (4.4) and (4.13) for a2 and R1 at each m, then (4.22) for m, then R3 from (4.26)."""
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

    def residual(m):
        solved = first_order(m)
        if solved is None:
            return math.nan
        a2, x, R1, km = solved
        kmm = rel.k_mm(sigma, m, c["k_mup"], c["k_R3"], c["k_mupmup"], c["k_R3R3"])
        return rel.second_order(m, x, a2, c["k_mun"], c["k_munmun"], c["k_VTn"], c["k_R1"], km, kmm)

    grid = np.linspace(1 / sigma + 0.05, 4.0, 80)
    values = np.array([residual(m) for m in grid])
    if not np.any(np.isfinite(values)):
        raise DesignRefused("no branch ratio m meets the first-order condition")
    roots = [optimize.brentq(residual, grid[i], grid[i + 1])
             for i in range(len(grid) - 1)
             if math.isfinite(values[i] * values[i + 1]) and values[i] * values[i + 1] < 0]
    exact = bool(roots)
    if exact:
        m = roots[0]
    else:
        # With these fits the residual of (4.22) can keep one sign, so we take the
        # m of least second-order coefficient and report that the condition is not met.
        best = int(np.nanargmin(abs(values)))
        span = (grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)])
        m = optimize.minimize_scalar(lambda v: abs(residual(v)), bounds=span, method="bounded").x
    a2, x, R1, km = first_order(m)
    kmm = rel.k_mm(sigma, m, c["k_mup"], c["k_R3"], c["k_mupmup"], c["k_R3R3"])
    R3 = rel.r3_upper(sigma, m, It / (1 + m), beta_p, a3)
    return dict(m=m, exact=exact, residual=residual(m), sigma=sigma, a1=a1, a5=a5, a2=a2, a3=a3, a4=a3 / sigma, x=x,
                R1=R1, R3=R3, k_m=km, k_mm=kmm, It=It, **c)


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
    lines.append("Seed from (4.4), (4.13), (4.22), (4.26)")
    for name in ["m", "sigma", "a2", "x", "R1", "R3", "k_m", "k_mm", "VTn", "k_VTn"]:
        lines.append(f"  {name:6s} {design[name]:.4g}")
    if not design["exact"]:
        lines.append(f"  (4.22) has no root for these fits; m is taken at its least residual {design['residual']:.3g}")
    seed_w2 = design["a2"] * sizes["l2"]
    lines.append("Seed against final sizes")
    lines.append(f"  W2/L2   seed {seed_w2:7.1f}/{sizes['l2']}  final {sizes['w2']}/{sizes['l2']}")
    lines.append(f"  R1 kOhm seed {design['R1'] / 1e3:7.1f}  final {sizes['lr1'] * SHEET_OHM / 1e3:.1f}")
    lines.append(f"  R3 kOhm seed {design['R3'] / 1e3:7.1f}  final {sizes['lr3'] * SHEET_OHM / 1e3:.1f}")

    lines.append("It slope of the final sizes, square-law core with fitted devices")
    for res in ["nom", "low", "high"]:
        temperatures, totals = drift_curve(tables[("tt", res)], sizes)
        lines.append(f"  tt, {res:4s} resistors: It(27 C) {np.interp(27, temperatures, totals) * 1e6:.3f} uA,"
                     f" slope {slope_ppm(temperatures, totals):+.1f} ppm/C")

    params = fits.value_at(tables[("ss", "low")], sizes, SS_COLD["temp"])
    I1, I2 = operating_point(params)
    sums = branch_sums(params, I1, I2)
    lines.append(f"Headroom at ss_cold (ss, 1.62 V, -40 C, low resistors): I1 {I1 * 1e6:.3f} uA, I2 {I2 * 1e6:.3f} uA")
    lines.append(f"  branch 1  I1*R3 + VSD3,sat + VGS5 + VGS1 = {sums['branch1']:.3f} V")
    lines.append(f"  branch 2  VSG4 + VDS2,sat + D = {sums['branch2']:.3f} V (D {sums['D']:.3f} V)")
    lines.append("Simulated core alone (schematic), box drift of It over -40 to 125 C")
    lines.append("  corner               It(27 C)  box ppm/C  slope ppm/C  VSG4  VDS2  VSD3 at the coldest point")
    for label, process, res, vdd in [("tt, nominal R", "tt", "nom", 1.8), ("tt, low R", "tt", "low", 1.8),
                                     ("tt, high R", "tt", "high", 1.8), ("ss_cold", "ss", "low", 1.62),
                                     ("ff_hot", "ff", "high", 1.98)]:
        core = fits.run_core(netlist, process, res, vdd, BUILD / f"core_{process}_{res}")
        it = core["itot"]
        box = box_drift_ppm_per_c(core["temp"], it)
        vsg4 = vdd - core["vgp"][0]
        vds2 = core["vgp"][0] - core["nr1"][0]
        vsd3 = core["ns3"][0] - core["vgn"][0]
        lines.append(f"  {label:18s} {np.interp(27, core['temp'], it) * 1e6:8.3f} uA {box:8.0f} "
                     f"{slope_ppm(core['temp'], it):+11.0f} {vsg4:7.3f} {vds2:5.3f} {vsd3:5.3f}")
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
