"""Model bench: the Verilog-A model fitted from block simulations, against the whole circuit."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from tilref.benches import (BENCH_ENABLES, BENCH_PINS, DECK_TEXT, METERS, SWEEP_STEP,
                            TOP_NETLIST, BenchError, Ngspice,
                            output_currents, print_figures, require_environment,
                            set_supply, set_trim, signoff_inputs, temperature_sweep, trim)
from tilref.measure import (BRANCHES, OUTPUTS, MeasureError, TrimRefused, finite_vector,
                            box_drift_ppm_per_c)

MODULE = "tilref_model"
REFERENCE_T = 27.0
REFERENCE_VDD = 1.8
SUPPLY_ENDS = (1.62, 1.98)
MID_SCALE = 32
LAW_CODES = (16, 32, 48)
CHECK_CODES = (0, 63)

# Every DC point of the circuit and its blocks needs gmin stepping, so their
# temperature sweeps are taken every 15 C. The model's sweep, every 5 C, is
# compared at those points.
COARSE_STEP = 15.0

# model pins by output name: sink is isnk, source1 is isrc1
PINS = {name: name.replace("sink", "isnk").replace("source", "isrc") for name in OUTPUTS}

# A fit that leaves more than this cannot hold the 0.5% agreement row.
FIT_RESIDUAL_MAX_PCT = 0.1

# knee sweeps: headroom from the rail, each output against its current at 0.4 V
KNEE_REFERENCE_V = 0.4
KNEE_CHECKS = (0.05, 0.1, 0.2)
KNEE_CLOSED_OHM = 1e-3
KNEE_RAIL_V = 0.005
# The sweep is a transient ramp, because every DC point of the whole circuit falls
# back to gmin stepping (about 0.7 s a point). Over 10 ms the output capacitance
# carries about 0.2 nA, under 0.01% of the current. The ramp spends 60% of its time
# below 0.4 V, where the knee is.
KNEE_RAMP_S = 10e-3
KNEE_SLOW_SHARE = 0.6
KNEE_POINTS = 150
# Knee residuals are in points of the current at 0.4 V. The main sink, two stacked
# devices in weak inversion against the one-device shape, leaves up to 1 point.
KNEE_RESIDUAL_MAX_PCT = 2.0

FORCING = """\
* next stage on every sink output
* The loads hang on vsup, not vdd, because the knee sweep drives them into
* milliamperes that would otherwise drop the DUT's supply across Rsup.
Xsinkloads nsnk nsnk1 nsnk2 nsnk3 vsup bench_sink_loads

* knee forcing: sinks vhead above vss, sources vhead below vdd
* Every output is tied to its forcing source through 1e15 Ohm, which is open for
* the other measurements. The knee sweep alters the ties to 1 mOhm and ramps vhead.
Vhead head 0 dc {reference} pwl({ramp})
Esinks fsnk 0 head 0 1
Esources fsrc 0 vdd head 1
{ties}
"""

# every block deck opens with the pins, the supply and pd
BLOCK_PRELUDE = """\
.include {header}
.include {netlist}
.include {pins}
.include {enables}

* supply through its source resistance
Vsup vsup 0 dc {vdd}

* power-down pin, low
Vpd pdin 0 dc 0
"""

CORE_DECK = """\
* tilref model bench, core block: It into the mirror's input, outputs unfed
""" + BLOCK_PRELUDE + """\

* The trim holds MN0, the NMOS master that itot feeds, so it is in the deck too.
Vmit itotcore itot 0
Xcore vdd 0 vgn vgp itotcore tilref_core
Xstart vdd 0 vgn vgp pd tilref_startup
Xmirror vdd 0 pd vgp itot ngate ncasc tsum netin isrc isnk tilref_mirror
Xtrim vdd 0 pd ngate ncasc tsum t0 t1 t2 t3 t4 t5 tilref_trim

* netin into an NMOS diode in place of the network
XLnet netin netin 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

{forcing}
.end
"""

BLOCK_DECK = """\
* tilref model bench, mirror, trim and network: fed with the core block's It and vgp
""" + BLOCK_PRELUDE + """\

* the core's replica and upper mirror, as read from the core block
Iitot vdd itot dc {itot}
Vvgp vdd vgp dc {vsg}

Xmirror vdd 0 pd vgp itot ngate ncasc tsum netin isrc isnk tilref_mirror
Xtrim vdd 0 pd ngate ncasc tsum t0 t1 t2 t3 t4 t5 tilref_trim
Xnetwork vdd 0 pd vgp netin nleg pleg dn1 dn2 dn3 dp1 dp2 dp3 tilref_network
Xbranch1 vdd 0 pd e1 nleg pleg dn1 dp1 isrc1 isnk1 tilref_branch
Xbranch2 vdd 0 pd e2 nleg pleg dn2 dp2 isrc2 isnk2 tilref_branch
Xbranch3 vdd 0 pd e3 nleg pleg dn3 dp3 isrc3 isnk3 tilref_branch

{forcing}
.end
"""


MODEL_DECK = """\
* tilref model bench, the compiled model into the same loads
.include {header}
.include {pins}
.include {enables}

* supply through its source resistance
Vsup vsup 0 dc {vdd}

* power-down pin, low
Vpd pdin 0 dc 0

{card}
Ndut vdd 0 pd t0 t1 t2 t3 t4 t5 e1 e2 e3 isrc isnk isrc1 isnk1 isrc2 isnk2 isrc3 isnk3 fitted

{forcing}
.end
"""


class FitError(ValueError):
    pass


# fits

def _finite(values, name):
    try:
        return finite_vector(values, name)
    except MeasureError as error:
        raise FitError(str(error)) from None


def fit_temperature(temperature, current, reference):
    """a, b, c of current/reference = 1 + a*dT + b*dT^2 + c*dT^3, dT = T - 27 C.

    The reference is the current at 27 C, so the curve passes through 1 there.
    Returns the coefficients and the largest residual in percent.
    """
    temperature = _finite(temperature, "temperature")
    current = _finite(current, "current")
    if temperature.size != current.size:
        raise FitError(
            f"temperature has {temperature.size} points, current {current.size}")
    if temperature.size < 6:
        raise FitError("a cubic fit needs at least six temperatures")
    if np.any(np.diff(temperature) <= 0):
        raise FitError("temperature is not strictly increasing")
    if not temperature[0] < REFERENCE_T < temperature[-1]:
        raise FitError("the sweep does not straddle 27 C")
    try:
        reference = float(reference)
    except (TypeError, ValueError):
        raise FitError(f"reference is not a number: {reference!r}") from None
    if not np.isfinite(reference) or reference <= 0:
        raise FitError(f"reference current {reference!r} is not positive")
    if np.any(current <= 0):
        raise FitError("the sweep holds a current that is not positive")

    delta = temperature - REFERENCE_T
    basis = np.column_stack([delta, delta ** 2, delta ** 3])
    ratio = current / reference
    coefficients, *_ = np.linalg.lstsq(basis, ratio - 1, rcond=None)
    residual = float(np.max(np.abs(1 + basis @ coefficients - ratio) / ratio)) * 100
    return tuple(float(value) for value in coefficients), residual


def _law_points(codes, gains, distinct, what):
    """Codes and positive gains of equal count, with at least distinct different codes."""
    codes = _finite(codes, "codes")
    gains = _finite(gains, "gains")
    if codes.size != gains.size:
        raise FitError(f"{codes.size} codes but {gains.size} gains")
    if np.unique(codes).size < distinct:
        raise FitError(f"{what} needs at least {distinct} distinct codes")
    if np.any(gains <= 0):
        raise FitError("a gain is not positive")
    return codes, gains


def fit_trim_law(codes, gains):
    """trim_a and the gain at mid-scale of gain = slope * (trim_a + e).

    Returns trim_a, the gain at e = 32 and the largest residual in percent.
    """
    codes, gains = _law_points(codes, gains, 3, "the trim law")

    slope, intercept = np.polyfit(codes, gains, 1)
    if slope <= 0:
        raise FitError(f"the gain falls with the code (slope {slope:.4g})")
    trim_a = intercept / slope
    if trim_a <= 0:
        raise FitError(f"trim_a = {trim_a:.4g} is not positive")
    residual = float(np.max(np.abs(slope * (trim_a + codes) / gains - 1))) * 100
    return float(trim_a), float(slope * (trim_a + MID_SCALE)), residual


def fit_ratio(codes, gains, trim_a):
    """Gain at mid-scale of an output that follows the fitted law (trim_a + e)/(trim_a + 32).

    Only the scale is fitted, since every output copies the trimmed tsum. Returns
    the gain and the largest residual in percent.
    """
    codes, gains = _law_points(codes, gains, 2, "a ratio")
    if not np.isfinite(trim_a) or trim_a <= 0:
        raise FitError(f"trim_a = {trim_a!r} is not positive")

    shares = (trim_a + codes) / (trim_a + MID_SCALE)
    ratio = float(np.mean(gains / shares))
    residual = float(np.max(np.abs(ratio * shares / gains - 1))) * 100
    return ratio, residual


def supply_term(supplies, ratios):
    """g of 1 + g*(vdd - 1.8), per volt, from the current ratios at two supplies."""
    supplies = _finite(supplies, "supplies")
    ratios = _finite(ratios, "ratios")
    if supplies.size != 2 or ratios.size != 2:
        raise FitError("the supply term takes exactly two supply points")
    if supplies[1] <= supplies[0]:
        raise FitError("the supply points are not in rising order")
    if np.any(ratios <= 0):
        raise FitError("a current ratio is not positive")
    return float((ratios[1] - ratios[0]) / (supplies[1] - supplies[0]))


def held(headroom, knee, pinch):
    """Share of its current that an output keeps at a headroom, as model/tilref.va has it.

    This is the EKV drain current, forward less reverse, of an output device that
    pinches off pinch (V) from the rail: 1 - F(pinch - h)/F(pinch), where
    F(u) = ln(1 + exp(u/2/knee))^2 and knee (V) sets the width of the bend.
    """
    def spread(u):
        return np.logaddexp(0.0, u / 2 / knee) ** 2

    return 1 - spread(pinch - np.asarray(headroom, dtype=float)) / spread(pinch)


def knee_shares(headroom, current, at):
    """An output's current at the headrooms in at, as shares of its current at 0.4 V.

    The sweep must start within 5 mV of the rail and run past 0.4 V.
    """
    headroom = _finite(headroom, "headroom")
    current = _finite(current, "current")
    if headroom.size != current.size:
        raise FitError(f"headroom has {headroom.size} points, current {current.size}")
    if headroom.size < 2 or np.any(np.diff(headroom) <= 0):
        raise FitError("headroom is not strictly increasing")
    if headroom[0] > KNEE_RAIL_V:
        raise FitError(f"the sweep starts {headroom[0]:.3g} V from the rail")
    if headroom[-1] < KNEE_REFERENCE_V - 1e-9:
        raise FitError(f"the sweep stops at {headroom[-1]:.3g} V, short of "
                       f"{KNEE_REFERENCE_V} V")
    reference = float(np.interp(KNEE_REFERENCE_V, headroom, current))
    if not reference > 0:
        raise FitError(f"the output carries {reference:.4g} A at {KNEE_REFERENCE_V} V")
    return np.interp(at, headroom, current) / reference


def fit_knee(headroom, current):
    """knee and pinch of current(h)/current(0.4 V) = held(h)/held(0.4 V).

    Fitted over the sweep from the rail to 0.4 V of headroom. Returns both (V)
    and the largest residual in percent of the current at 0.4 V.
    """
    headroom = _finite(headroom, "headroom")
    window = headroom <= KNEE_REFERENCE_V + 1e-9
    if np.count_nonzero(window) < 10:
        raise FitError("a knee fit needs at least ten points below 0.4 V")
    shares = knee_shares(headroom, current, headroom[window])
    headroom = headroom[window]
    if shares[0] > 0.5:
        raise FitError(f"the output keeps {shares[0] * 100:.3g}% of its current "
                       f"{headroom[0]:.3g} V from the rail")

    def misfit(parameters):
        knee, pinch = parameters
        return held(headroom, knee, pinch) / held(KNEE_REFERENCE_V, knee, pinch) - shares

    # knee from 1 mV to 0.4 V, pinch-off from deep weak inversion to 1 V
    result = optimize.least_squares(misfit, (0.03, 0.1), bounds=([1e-3, -1.0], [0.4, 1.0]))
    if not result.success:
        raise FitError(f"the knee fit did not converge: {result.message}")
    knee, pinch = (float(value) for value in result.x)
    residual = float(np.max(np.abs(misfit(result.x)))) * 100
    return knee, pinch, residual


def largest_error_pct(model, circuit):
    """Largest |model/circuit - 1| in percent, signed as found."""
    model = _finite(model, "model currents")
    circuit = _finite(circuit, "circuit currents")
    if model.size != circuit.size:
        raise FitError(f"{model.size} model points but {circuit.size} circuit points")
    if np.any(circuit <= 0):
        raise FitError("a circuit current is not positive")
    errors = (model / circuit - 1) * 100
    return float(errors[np.argmax(np.abs(errors))])


def largest_difference(model, circuit):
    """Largest |model - circuit|, signed as found."""
    model = _finite(model, "model values")
    circuit = _finite(circuit, "circuit values")
    if model.size != circuit.size:
        raise FitError(f"{model.size} model points but {circuit.size} circuit points")
    differences = model - circuit
    return float(differences[np.argmax(np.abs(differences))])


# sessions

def _forcing(supply):
    ties = []
    for name in OUTPUTS:
        node = METERS[name][4:-1]
        rail = "fsnk" if node.startswith("snk") else "fsrc"
        ties.append(f"Rf{node} n{node} {rail} 1e15")
    ramp = " ".join(f"{time:.9g} {headroom:.9g}" for time, headroom in zip(*knee_ramp(supply)))
    return FORCING.format(reference=KNEE_REFERENCE_V, ramp=ramp, ties="\n".join(ties))


def knee_ramp(supply):
    """Times and headrooms of the knee ramp's corners.

    A corner at every checked headroom puts a time point exactly on it.
    """
    slow = KNEE_RAMP_S * KNEE_SLOW_SHARE
    headroom = np.array([0.0, *KNEE_CHECKS, KNEE_REFERENCE_V, supply])
    time = np.where(headroom <= KNEE_REFERENCE_V, slow * headroom / KNEE_REFERENCE_V,
                    slow + (KNEE_RAMP_S - slow) * (headroom - KNEE_REFERENCE_V)
                    / (supply - KNEE_REFERENCE_V))
    return time, headroom


def _session(folder, name, template, supply, **fields):
    """A session on a deck whose knee ramp runs to the supply given."""
    header, netlist = signoff_inputs()
    deck = folder / f"{name}.sp"
    forcing = _forcing(supply)
    # the whole circuit's deck is the command benches' one, with the forcing as its loads
    deck.write_text(template.format(
        header=header, netlist=netlist, top=TOP_NETLIST, pins=BENCH_PINS,
        enables=BENCH_ENABLES, forcing=forcing, loads=forcing, **fields))
    return Ngspice(deck, folder, log=f"{name}.log")


def _at(session, temperature, vdd, code=None):
    session.run(f"option temp={temperature}")
    set_supply(session, vdd)
    if code is not None:
        set_trim(session, code, vdd)


def _currents(session):
    currents = output_currents(session)
    return np.array([currents[name] for name in OUTPUTS])


def read_knee_sweep(path, count, vdd):
    """Headroom and one column per vector of a wrdata file of a knee ramp.

    The first vector is v(head), the headroom; the rest are currents.
    """
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path.name} is unreadable: {error}") from None
    if table.shape[1] != 2 * (count + 1) or table.shape[0] < KNEE_POINTS:
        raise BenchError(f"{path.name} has shape {table.shape}, expected at least "
                         f"({KNEE_POINTS}, {2 * (count + 1)})")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path.name} holds a value that is not finite")
    for column in range(0, 2 * (count + 1), 2):
        if not np.array_equal(table[:, column], table[:, 0]):
            raise BenchError(f"{path.name} holds columns of different runs")
    headroom = table[:, 1]
    if not np.allclose(headroom, np.interp(table[:, 0], *knee_ramp(vdd)), atol=1e-6):
        raise BenchError(f"{path.name} does not hold the expected ramp")

    # a repeated time point carries no new headroom
    kept = np.concatenate([[True], np.diff(headroom) > 0])
    return headroom[kept], [table[kept, column] for column in range(3, 2 * (count + 1), 2)]


def knee_sweep(session, folder, name, temperature, vdd, code):
    """Every output from its rail to the other rail, sinks and sources together.

    The ties stay closed afterwards, so this is the session's last measurement.
    """
    _at(session, temperature, vdd, code)
    step = KNEE_RAMP_S / KNEE_POINTS
    session.run(*(f"alter rf{METERS[output][4:-1]} = {KNEE_CLOSED_OHM}" for output in OUTPUTS),
                "destroy all", f"tran {step} {KNEE_RAMP_S} 0 {step}")
    path = folder / name
    path.unlink(missing_ok=True)
    session.run(f"wrdata {name} v(head) {' '.join(METERS[output] for output in OUTPUTS)}")
    headroom, columns = read_knee_sweep(path, len(OUTPUTS), vdd)
    return headroom, dict(zip(OUTPUTS, columns))


def core_block(folder, vdd, temperature):
    """It over temperature at the corner's supply, and It and vgp at 27 C and at the corner."""
    session = _session(folder, "model_core", CORE_DECK, vdd, vdd=vdd)
    try:
        points = {}
        for supply in sorted({vdd, REFERENCE_VDD, *SUPPLY_ENDS}):
            _at(session, REFERENCE_T, supply)
            session.run("destroy all", "op")
            itot, vgp = session.values("i(vmit)", "v(vgp)")
            points[supply] = (itot, supply - vgp)

        _at(session, temperature, vdd)
        session.run("destroy all", "op")
        itot, vgp = session.values("i(vmit)", "v(vgp)")
        corner = (itot, vdd - vgp)

        _at(session, REFERENCE_T, vdd)
        temperatures, (itot,) = temperature_sweep(session, folder, "model_core_sweep.txt",
                                                  "i(vmit)", step=COARSE_STEP)
    finally:
        session.close()

    for supply, (current, _) in points.items():
        if not current > 0:
            raise BenchError(f"the core block carries {current:.4g} A at {supply} V")
    if not corner[0] > 0:
        raise BenchError(f"the core block carries {corner[0]:.4g} A at {temperature} C")
    return points, corner, temperatures, itot


def mirror_block(folder, points, corner, temperature, vdd, code):
    """Every output's gain at a few codes and at both supply ends, and its knee sweep.

    The knees are fitted here rather than on the whole circuit, so that the knee
    comparison, like the others, tests how the blocks compose.
    """
    itot, vsg = points[REFERENCE_VDD]
    session = _session(folder, "model_block", BLOCK_DECK, vdd, vdd=REFERENCE_VDD,
                       itot=f"{itot:.9g}", vsg=f"{vsg:.9g}")
    try:
        law = []
        for offset in LAW_CODES:
            _at(session, REFERENCE_T, REFERENCE_VDD, offset)
            law.append(_currents(session) / itot)

        ends = []
        for supply in SUPPLY_ENDS:
            _at(session, REFERENCE_T, supply, MID_SCALE)
            session.run(f"alter vvgp dc = {points[supply][1]:.9g}")
            ends.append(_currents(session) / itot)

        # the knee at the corner's own temperature and supply, at the trimmed code
        session.run(f"alter iitot dc = {corner[0]:.9g}", f"alter vvgp dc = {corner[1]:.9g}")
        knee = knee_sweep(session, folder, "model_block_knee.txt", temperature, vdd, code)
    finally:
        session.close()
    return np.array(law), np.array(ends), knee


def _present_draw(session):
    """Supply current besides the delivered outputs at the last operating point."""
    currents = session.values("i(vsup)", *(METERS[name] for name in OUTPUTS))
    return -currents[0] - float(np.sum(currents[1:]))


def supply_draw(session, code):
    """Supply draw at 27 C and 1.8 V, with every branch enabled and with every one disabled.

    The session must hold the trim's last operating point, at the trimmed code
    with every branch enabled, so only the disabled point is simulated here.
    """
    draw = {"enabled": _present_draw(session)}
    _at(session, REFERENCE_T, REFERENCE_VDD, code)
    session.run(*(f"alter ven{branch} dc = 0" for branch in BRANCHES), "destroy all", "op")
    draw["disabled"] = _present_draw(session)
    set_supply(session, REFERENCE_VDD)
    return draw


def draw_shares(enabled, disabled, base):
    """supply_share and dump_share of the draws with every branch enabled and disabled.

    Both are shares of base, the law current the draws were read at. dump_share is
    what one disabled branch adds to the draw with every branch enabled.
    """
    enabled, disabled, base = _finite([enabled, disabled, base], "the supply draw")
    if base <= 0:
        raise FitError(f"the law current {base:.4g} A is not positive")
    supply_share = enabled / base
    dump_share = (disabled - enabled) / len(BRANCHES) / base
    if supply_share < 0 or dump_share < 0:
        raise FitError(f"the supply draw reads {enabled * 1e6:.4g} uA with every branch "
                       f"enabled and {disabled * 1e6:.4g} uA with every branch disabled")
    return float(supply_share), float(dump_share)


def fit(points, temperature, itot, vdd, law, ends, knees, code, draw):
    (a, b, c), temperature_residual = fit_temperature(temperature, itot, points[vdd][0])
    sink = OUTPUTS.index("sink")
    trim_a, sink_gain, law_residual = fit_trim_law(LAW_CODES, law[:, sink])

    # Every other output shares the law, so only its scale is fitted. An output
    # that strays from the law is left to the code comparison, which the
    # agreement row judges, rather than stopping the bench here.
    ratios = {"sink": sink_gain}
    ratio_residual = 0.0
    for index, name in enumerate(OUTPUTS):
        if name != "sink":
            ratios[name], residual = fit_ratio(LAW_CODES, law[:, index], trim_a)
            ratio_residual = max(ratio_residual, residual)

    # supply term of the core and each output's mirrors, each against its own 1.8 V point
    reference, _ = points[REFERENCE_VDD]
    middle = law[LAW_CODES.index(MID_SCALE)]
    supply_terms = {}
    for index, name in enumerate(OUTPUTS):
        supply_ratios = [points[supply][0] / reference * gain / middle[index]
                         for supply, gain in zip(SUPPLY_ENDS, ends[:, index])]
        supply_terms[name] = supply_term(SUPPLY_ENDS, supply_ratios)

    residuals = {"temperature": temperature_residual, "trim law": law_residual}
    for name, residual in residuals.items():
        if residual > FIT_RESIDUAL_MAX_PCT:
            raise FitError(f"the {name} fit leaves {residual:.3g}%, more than "
                           f"{FIT_RESIDUAL_MAX_PCT}%")

    headroom, currents = knees
    shapes = {}
    for name in OUTPUTS:
        try:
            shapes[name] = fit_knee(headroom, currents[name])
        except FitError as error:
            raise FitError(f"{name} knee: {error}") from None
        if shapes[name][2] > KNEE_RESIDUAL_MAX_PCT:
            raise FitError(f"the {name} knee fit leaves {shapes[name][2]:.3g}% of its "
                           f"current, more than {KNEE_RESIDUAL_MAX_PCT}%")

    # draw as shares of the law current at the code it was read at
    base = reference * (trim_a + code) / (trim_a + MID_SCALE)
    supply_share, dump_share = draw_shares(draw["enabled"], draw["disabled"], base)

    parameters = {
        "i27": reference, "a": a, "b": b, "c": c,
        "trim_a": trim_a, "e0": float(MID_SCALE),
        "supply_share": supply_share, "dump_share": dump_share,
    }
    for name in OUTPUTS:
        pin = PINS[name]
        parameters[f"ratio_{pin}"] = ratios[name]
        parameters[f"g_{pin}"] = supply_terms[name]
        parameters[f"knee_{pin}"], parameters[f"pinch_{pin}"], _ = shapes[name]
    return parameters, {
        "fit_residual_pct": max(residuals.values()),
        "ratio_residual_pct": ratio_residual,
        "knee_residual_pct": max(shape[2] for shape in shapes.values()),
    }


def model_card(parameters):
    lines = [f".model fitted {MODULE}"]
    names = list(parameters)
    for start in range(0, len(names), 4):
        lines.append("+ " + " ".join(f"{name}={parameters[name]:.9g}"
                                     for name in names[start:start + 4]))
    return "\n".join(lines)


def measure(session, folder, prefix, code, vdd, coarse=False):
    """Sweep and DC points shared by the circuit and the model, every output."""
    results = {}
    meters = [METERS[name] for name in OUTPUTS]
    _at(session, REFERENCE_T, vdd, code)
    step = COARSE_STEP if coarse else SWEEP_STEP
    temperature, columns = temperature_sweep(session, folder, f"{prefix}_sweep.txt", *meters,
                                             step=step)
    results["temperature"] = temperature
    results["outputs"] = dict(zip(OUTPUTS, columns))

    codes = []
    for check in CHECK_CODES:
        _at(session, REFERENCE_T, REFERENCE_VDD, check)
        codes.append(_currents(session))
    results["codes"] = np.concatenate(codes)

    ends = []
    for supply in SUPPLY_ENDS:
        _at(session, REFERENCE_T, supply, code)
        ends.append(_currents(session))
    results["ends"] = np.concatenate(ends)
    return results


def knee_comparison(model, circuit):
    """Largest difference of any output's current at 0.05, 0.1 and 0.2 V from its rail.

    Each current is taken as a share of the same output's current at 0.4 V, so
    this covers the knee's shape and not the level that error_pct covers.
    Returns that difference in percent of the current at 0.4 V, and the smallest
    share that a sink and a source of the circuit keep at each checked headroom.
    """
    model_headroom, model_currents = model
    circuit_headroom, circuit_currents = circuit
    model_shares, circuit_shares = [], {}
    for name in OUTPUTS:
        model_shares.append(knee_shares(model_headroom, model_currents[name], KNEE_CHECKS))
        circuit_shares[name] = knee_shares(circuit_headroom, circuit_currents[name], KNEE_CHECKS)
    error = largest_difference(np.concatenate(model_shares),
                               np.concatenate(list(circuit_shares.values())))
    held_shares = {kind: np.min([shares for name, shares in circuit_shares.items()
                                 if name.startswith(kind)], axis=0) * 100
                   for kind in ("sink", "source")}
    return error * 100, held_shares


def model_bench(folder):
    # Each block deck draws its own mismatch, not the whole circuit's, so a
    # sample would compare two different parts.
    if os.environ.get("SIGNOFF_SEED", "").strip():
        raise BenchError("the model is compared at process corners only, and "
                         "SIGNOFF_SEED asks for a mismatch sample")
    vdd = float(require_environment("SIGNOFF_VDD"))
    temperature = float(require_environment("SIGNOFF_TEMP"))

    points, corner, temperatures, itot = core_block(folder, vdd, temperature)

    # whole circuit, trimmed from its own mid-scale reading
    session = _session(folder, "model_circuit", DECK_TEXT, vdd, vdd=REFERENCE_VDD,
                       bench="model bench")
    try:
        code = trim(session)["trim_code"]
        draw = supply_draw(session, code)
        circuit = measure(session, folder, "model_circuit", code, vdd, coarse=True)
        circuit_knee = knee_sweep(session, folder, "model_circuit_knee.txt",
                                  temperature, vdd, code)
    finally:
        session.close()

    # blocks
    law, ends, block_knee = mirror_block(folder, points, corner, temperature, vdd, code)
    parameters, residuals = fit(points, temperatures, itot, vdd, law, ends, block_knee,
                                code, draw)
    card = model_card(parameters)
    (folder / "model_card.spice").write_text(card + "\n")

    session = _session(folder, "model_compiled", MODEL_DECK, vdd, vdd=REFERENCE_VDD,
                       card=card)
    try:
        model = measure(session, folder, "model_compiled", code, vdd)
        model_knee = knee_sweep(session, folder, "model_compiled_knee.txt",
                                temperature, vdd, code)
    finally:
        session.close()

    # the model's sweep at the circuit's temperatures
    common = np.isin(np.round(model["temperature"], 6), np.round(circuit["temperature"], 6))
    if np.count_nonzero(common) != circuit["temperature"].size:
        raise BenchError("the model's sweep misses some of the circuit's temperatures")
    model["sweep"] = np.concatenate([model["outputs"][name][common] for name in OUTPUTS])
    circuit["sweep"] = np.concatenate([circuit["outputs"][name] for name in OUTPUTS])
    errors = {part: largest_error_pct(model[part], circuit[part])
              for part in ("sweep", "codes", "ends")}
    knee_error, circuit_held = knee_comparison(model_knee, circuit_knee)
    figures = {
        "error_pct": max(abs(value) for value in errors.values()),
        "temperature_error_pct": errors["sweep"],
        "code_error_pct": errors["codes"],
        "supply_error_pct": errors["ends"],
        "knee_error_pct": knee_error,
        "drift_ppm_per_c": max(box_drift_ppm_per_c(model["temperature"], current)
                               for current in model["outputs"].values()),
        "circuit_drift_ppm_per_c": max(box_drift_ppm_per_c(circuit["temperature"], current)
                                       for current in circuit["outputs"].values()),
        "trim_code": code,
    }
    for kind, shares in circuit_held.items():
        for check, share in zip(KNEE_CHECKS, shares):
            figures[f"{kind}_held_{round(check * 1000)}mv_pct"] = float(share)
    for name in OUTPUTS:
        figures[f"i27_{name}_ua"] = parameters["i27"] * parameters[f"ratio_{PINS[name]}"] * 1e6
    figures.update({
        "a_ppm_per_c": parameters["a"] * 1e6,
        "b_ppm_per_c2": parameters["b"] * 1e6,
        "c_ppm_per_c3": parameters["c"] * 1e6,
        "g_pct_per_v": parameters["g_isnk"] * 100,
        "g_spread_pct_per_v": (max(parameters[f"g_{pin}"] for pin in PINS.values())
                               - min(parameters[f"g_{pin}"] for pin in PINS.values())) * 100,
        "trim_a": parameters["trim_a"],
        "supply_share": parameters["supply_share"],
        "dump_share": parameters["dump_share"],
    })
    figures.update(residuals)
    return figures


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m tilref.model").parse_args(argv)
    try:
        folder = Path(require_environment("SIGNOFF_DIR")).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        figures = model_bench(folder)
    except TrimRefused as refusal:
        print(f"tilref.model: trim refused, {refusal}", file=sys.stderr)
        return 1
    except (BenchError, FitError, MeasureError, OSError, ValueError) as error:
        print(f"tilref.model: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
