"""Parallel fingers of a Magic extraction merged into one device each."""

import argparse
import re
import sys

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?$", re.IGNORECASE)

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_")
SUMMED = ("w", "ad", "as", "pd", "ps")
SIZES = SUMMED + ("nf", "m")
SIDES = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class MergeError(ValueError):
    pass


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise MergeError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines or lines[-1].startswith("*"):
                raise MergeError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_element(line):
    """Split an X line into name, nets, model and parameters."""
    words = line.split()
    split = next((i for i, word in enumerate(words) if "=" in word), len(words))
    positional, assignments = words[:split], words[split:]
    if len(positional) < 3:
        raise MergeError(f"element with too few fields: {line!r}")
    parameters = {}
    for assignment in assignments:
        key, _, value = assignment.partition("=")
        if not key or not value:
            raise MergeError(f"garbled parameter {assignment!r} in {line!r}")
        parameters[key.lower()] = value
    return positional[0], positional[1:-1], positional[-1], parameters


def format_number(value):
    return f"{value:.6g}"


class Group:
    def __init__(self, name, nets, model, parameters):
        self.name = name
        self.drain, self.gate, self.source, self.body = nets
        self.model = model
        self.fixed = {key: value for key, value in parameters.items() if key not in SIZES}
        self.sums = dict.fromkeys(SUMMED, 0.0)
        self.fingers = 0

    def add(self, nets, parameters):
        swapped = nets[0] != self.drain
        for key in SUMMED:
            if key not in parameters:
                raise MergeError(f"{self.name}: a finger lacks {key}")
            target = SIDES[key] if swapped and key in SIDES else key
            self.sums[target] += number(parameters[key])
        self.fingers += int(round(number(parameters.get("nf", "1")) * number(parameters.get("m", "1"))))

    def line(self):
        fields = [self.name, self.drain, self.gate, self.source, self.body, self.model]
        fields += [f"{key}={value}" for key, value in self.fixed.items()]
        fields += [f"{key}={format_number(self.sums[key])}" for key in ("ad", "pd", "as", "ps", "w")]
        fields.append(f"nf={self.fingers}")
        return " ".join(fields)


# Fingers that share gate, body, the pair of drain and source nets, model and every
# parameter but the sizes are one device: nf counts them, and w, ad, as, pd and ps
# add up. A finger whose drain is on the group's source net adds its drain area to
# the source side. Dummies (every terminal on one net) are dropped, and capacitors
# and every other element are kept as extracted.
def merge(text):
    """Return the merged netlist and the counts (fingers in, devices out, dropped)."""
    lines = logical_lines(text)
    subckts = [line for line in lines if line.lower().startswith(".subckt")]
    ends = [line for line in lines if line.lower().startswith(".ends")]
    if len(subckts) != 1 or len(ends) != 1:
        raise MergeError("an extraction holds exactly one .subckt and one .ends")

    out = []
    groups = {}
    fingers = dropped = 0
    for line in lines:
        kind = line[0].lower()
        if kind == "*" or line.lower().startswith((".subckt", ".ends")):
            out.append(line)
            continue
        if kind == "c":
            words = line.split()
            if len(words) != 4:
                raise MergeError(f"garbled capacitor: {line!r}")
            number(words[3])
            out.append(line)
            continue
        if kind != "x":
            raise MergeError(f"unexpected line: {line!r}")

        name, nets, model, parameters = parse_element(line)
        for value in parameters.values():
            number(value)
        if len(set(nets)) == 1:
            dropped += 1
            continue
        if not MOS_MODEL.match(model):
            out.append(line)
            continue
        if len(nets) != 4:
            raise MergeError(f"a MOS needs four nets: {line!r}")
        fingers += 1
        drain, gate, source, body = nets
        fixed = tuple(sorted((key, number(value)) for key, value in parameters.items()
                             if key not in SIZES))
        key = (model, gate, body, frozenset((drain, source)), fixed)
        if key not in groups:
            # a side on the body net is the source, as the schematic writes it
            if drain == body != source:
                nets = [source, gate, drain, body]
                parameters = {SIDES.get(k, k): v for k, v in parameters.items()}
            groups[key] = Group(name, nets, model, parameters)
            out.append(key)
        groups[key].add(nets, parameters)

    if not groups:
        raise MergeError("the extraction holds no MOS")
    merged = [groups[item].line() if isinstance(item, tuple) else item for item in out]
    return "\n".join(merged) + "\n", (fingers, len(groups), dropped)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("merged")
    args = parser.parse_args(argv)
    try:
        with open(args.extracted) as handle:
            text = handle.read()
        merged, (fingers, devices, dropped) = merge(text)
    except (OSError, MergeError) as error:
        print(f"merge: {args.extracted}: {error}", file=sys.stderr)
        return 1
    header = (f"* merged from {args.extracted} by tilref.merge: {fingers} MOS fingers into "
              f"{devices} devices, {dropped} dummies dropped\n")
    with open(args.merged, "w") as handle:
        handle.write(header + merged)
    print(header.strip("*\n "))
    return 0


if __name__ == "__main__":
    sys.exit(main())
