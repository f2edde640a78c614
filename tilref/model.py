"""Model bench: the Verilog-A model fitted from block simulations, against the whole circuit."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from tilref.benches import (BENCH_PINS, BenchError, Ngspice, operating_point,
                            print_figures, require_environment, set_trim,
                            signoff_inputs, temperature_sweep, trim, write_deck)
from tilref.measure import (MeasureError, TrimRefused, finite_vector,
                            box_drift_ppm_per_c)

MODULE = "tilref_model"
REFERENCE_T = 27.0
REFERENCE_VDD = 1.8
SUPPLY_ENDS = (1.62, 1.98)
MID_SCALE = 32
LAW_CODES = (16, 32, 48)
CHECK_CODES = (0, 63)

# A fit that leaves more than this cannot hold the 0.5% agreement row.
FIT_RESIDUAL_MAX_PCT = 0.1

CORE_DECK = """\
* tilref model bench, core block: It into the mirror's input, outputs unfed
.include {header}
.include {netlist}
.include {pins}

* supply through its source resistance
Vsup vsup 0 dc {vdd}

* power-down pin, low
Vpd pdin 0 dc 0

* The trim is left out, so tsum draws nothing and the mirror only loads itot.
Vmit itotcore itot 0
Xcore vdd 0 vgn vgp itotcore tilref_core
Xstart vdd 0 vgn vgp pd tilref_startup
Xmirror vdd 0 pd vgp itot ngate ncasc tsum isrc isnk tilref_mirror
Xsinkload nsnk vdd bench_sink_load
.end
"""

MIRROR_DECK = """\
* tilref model bench, mirror and trim: fed with the core block's It and vgp
.include {header}
.include {netlist}
.include {pins}

* supply through its source resistance
Vsup vsup 0 dc {vdd}

* power-down pin, low
Vpd pdin 0 dc 0

* the core's replica and upper mirror, as read from the core block
Iitot vdd itot dc {itot}
Vvgp vdd vgp dc {vsg}

Xmirror vdd 0 pd vgp itot ngate ncasc tsum isrc isnk tilref_mirror
Xtrim vdd 0 pd ngate ncasc tsum t0 t1 t2 t3 t4 t5 tilref_trim
Xsinkload nsnk vdd bench_sink_load
.end
"""

MODEL_DECK = """\
* tilref model bench, the compiled model into the same loads
.include {header}
.include {pins}

* supply through its source resistance
Vsup vsup 0 dc {vdd}

* power-down pin, low
Vpd pdin 0 dc 0

{card}
Ndut vdd 0 pd t0 t1 t2 t3 t4 t5 isrc isnk fitted
Xsinkload nsnk vdd bench_sink_load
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


def fit_trim_law(codes, gains):
    """trim_a and the gain at mid-scale of gain = slope * (trim_a + e).

    Returns trim_a, the gain at e = 32 and the largest residual in percent.
    """
    codes = _finite(codes, "codes")
    gains = _finite(gains, "gains")
    if codes.size != gains.size:
        raise FitError(f"{codes.size} codes but {gains.size} gains")
    if np.unique(codes).size < 3:
        raise FitError("the trim law needs at least three distinct codes")
    if np.any(gains <= 0):
        raise FitError("a gain is not positive")

    slope, intercept = np.polyfit(codes, gains, 1)
    if slope <= 0:
        raise FitError(f"the gain falls with the code (slope {slope:.4g})")
    trim_a = intercept / slope
    if trim_a <= 0:
        raise FitError(f"trim_a = {trim_a:.4g} is not positive")
    residual = float(np.max(np.abs(slope * (trim_a + codes) / gains - 1))) * 100
    return float(trim_a), float(slope * (trim_a + MID_SCALE)), residual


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


# sessions

def _deck(folder, name, template, **fields):
    header, netlist = signoff_inputs()
    deck = folder / name
    deck.write_text(template.format(header=header, netlist=netlist, pins=BENCH_PINS, **fields))
    return deck


def _session(folder, name, template, **fields):
    deck = _deck(folder, f"{name}.sp", template, **fields)
    return Ngspice(deck, folder, log=f"{name}.log")


def _at(session, temperature, vdd):
    session.run(f"option temp={temperature}", f"alter vsup dc = {vdd}")


def core_block(folder, vdd):
    """It over temperature at the corner's supply, and It and vgp at 27 C."""
    session = _session(folder, "model_core", CORE_DECK, vdd=vdd)
    try:
        points = {}
        for supply in sorted({vdd, REFERENCE_VDD, *SUPPLY_ENDS}):
            _at(session, REFERENCE_T, supply)
            session.run("destroy all", "op")
            itot, vgp = session.values("i(vmit)", "v(vgp)")
            points[supply] = (itot, supply - vgp)

        _at(session, REFERENCE_T, vdd)
        temperature, (itot,) = temperature_sweep(session, folder, "model_core_sweep.txt", "i(vmit)")
    finally:
        session.close()

    for supply, (current, _) in points.items():
        if not current > 0:
            raise BenchError(f"the core block carries {current:.4g} A at {supply} V")
    return points, temperature, itot


def mirror_block(folder, points):
    """Sink and source gains at a few codes, and at both supply ends at mid-scale."""
    itot, vsg = points[REFERENCE_VDD]
    session = _session(folder, "model_mirror", MIRROR_DECK, vdd=REFERENCE_VDD,
                       itot=f"{itot:.9g}", vsg=f"{vsg:.9g}")
    try:
        _at(session, REFERENCE_T, REFERENCE_VDD)
        law = []
        for code in LAW_CODES:
            set_trim(session, code, REFERENCE_VDD)
            sink, source = operating_point(session)
            law.append((sink / itot, source / itot))

        set_trim(session, MID_SCALE, REFERENCE_VDD)
        ends = []
        for supply in SUPPLY_ENDS:
            _at(session, REFERENCE_T, supply)
            set_trim(session, MID_SCALE, supply)
            session.run(f"alter vvgp dc = {points[supply][1]:.9g}")
            sink, _ = operating_point(session)
            ends.append(sink / itot)
    finally:
        session.close()
    return np.array(law), np.array(ends)


def fit(points, temperature, itot, vdd, law, ends):
    (a, b, c), temperature_residual = fit_temperature(temperature, itot, points[vdd][0])
    trim_a, sink_gain, law_residual = fit_trim_law(LAW_CODES, law[:, 0])

    # the source shares the law, so only its scale is fitted
    shares = (trim_a + MID_SCALE) / (trim_a + np.array(LAW_CODES))
    source_gain = float(np.mean(law[:, 1] * shares))

    # supply term of both blocks, each against its own 1.8 V point
    reference, _ = points[REFERENCE_VDD]
    sink_mid = law[LAW_CODES.index(MID_SCALE), 0]
    ratios = [points[supply][0] / reference * gain / sink_mid
              for supply, gain in zip(SUPPLY_ENDS, ends)]
    g = supply_term(SUPPLY_ENDS, ratios)

    for name, residual in (("temperature", temperature_residual), ("trim law", law_residual)):
        if residual > FIT_RESIDUAL_MAX_PCT:
            raise FitError(f"the {name} fit leaves {residual:.3g}%, more than "
                           f"{FIT_RESIDUAL_MAX_PCT}%")
    return {
        "i27_sink": reference * sink_gain,
        "i27_source": reference * source_gain,
        "a": a, "b": b, "c": c, "g": g,
        "trim_a": trim_a, "e0": float(MID_SCALE),
        "residual_pct": max(temperature_residual, law_residual),
    }


def model_card(parameters):
    names = ("i27_sink", "i27_source", "a", "b", "c", "g", "trim_a", "e0")
    values = " ".join(f"{name}={parameters[name]:.9g}" for name in names)
    return f".model fitted {MODULE} {values}"


def measure(session, folder, prefix, code, vdd):
    """Sweep and DC points shared by the circuit and the model."""
    results = {}
    _at(session, REFERENCE_T, vdd)
    set_trim(session, code, vdd)
    temperature, (sink, source) = temperature_sweep(
        session, folder, f"{prefix}_sweep.txt", "i(vmsnk)", "i(vmsrc)")
    results["temperature"] = temperature
    results["sweep"] = np.concatenate([sink, source])
    results["sink_sweep"] = sink

    codes = []
    _at(session, REFERENCE_T, REFERENCE_VDD)
    for check in CHECK_CODES:
        set_trim(session, check, REFERENCE_VDD)
        codes.extend(operating_point(session))
    results["codes"] = np.array(codes)

    ends = []
    for supply in SUPPLY_ENDS:
        _at(session, REFERENCE_T, supply)
        set_trim(session, code, supply)
        ends.extend(operating_point(session))
    results["ends"] = np.array(ends)
    return results


def model_bench(folder):
    # Each block deck draws its own mismatch, not the whole circuit's, so a
    # sample would compare two different parts.
    if os.environ.get("SIGNOFF_SEED", "").strip():
        raise BenchError("the model is compared at process corners only, and "
                         "SIGNOFF_SEED asks for a mismatch sample")
    vdd = float(require_environment("SIGNOFF_VDD"))

    # blocks
    points, temperature, itot = core_block(folder, vdd)
    law, ends = mirror_block(folder, points)
    parameters = fit(points, temperature, itot, vdd, law, ends)
    card = model_card(parameters)
    (folder / "model_card.spice").write_text(card + "\n")

    # whole circuit, trimmed from its own mid-scale reading
    session = Ngspice(write_deck("model", folder), folder, log="model_circuit.log")
    try:
        code = trim(session)["trim_code"]
        circuit = measure(session, folder, "model_circuit", code, vdd)
    finally:
        session.close()

    session = _session(folder, "model_compiled", MODEL_DECK, vdd=vdd, card=card)
    try:
        model = measure(session, folder, "model_compiled", code, vdd)
    finally:
        session.close()

    errors = {part: largest_error_pct(model[part], circuit[part])
              for part in ("sweep", "codes", "ends")}
    return {
        "error_pct": max(abs(value) for value in errors.values()),
        "temperature_error_pct": errors["sweep"],
        "code_error_pct": errors["codes"],
        "supply_error_pct": errors["ends"],
        "drift_ppm_per_c": box_drift_ppm_per_c(model["temperature"], model["sink_sweep"]),
        "circuit_drift_ppm_per_c": box_drift_ppm_per_c(
            circuit["temperature"], circuit["sink_sweep"]),
        "trim_code": code,
        "i27_sink_ua": parameters["i27_sink"] * 1e6,
        "i27_source_ua": parameters["i27_source"] * 1e6,
        "a_ppm_per_c": parameters["a"] * 1e6,
        "b_ppm_per_c2": parameters["b"] * 1e6,
        "c_ppm_per_c3": parameters["c"] * 1e6,
        "g_pct_per_v": parameters["g"] * 100,
        "trim_a": parameters["trim_a"],
        "fit_residual_pct": parameters["residual_pct"],
    }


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
