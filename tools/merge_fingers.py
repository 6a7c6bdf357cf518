import argparse
import collections
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREA_PARAMETERS = ("w", "as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class NetlistError(ValueError):
    pass


def spice_number(text):
    match = NUMBER.fullmatch(text)
    if match is None:
        raise NetlistError(f"not a number: {text!r}")
    unit = match.group(2)
    return float(match.group(1)) * SCALE[unit.lower() if unit else None]


def parameters(words, line):
    values = {}
    for word in words:
        name, equals, text = word.partition("=")
        if not equals or not name or not text:
            raise NetlistError(f"not a parameter {word!r} in: {line.strip()}")
        values[name.lower()] = text
    for name in AREA_PARAMETERS + ("l",):
        if name not in values:
            raise NetlistError(f"no {name} in: {line.strip()}")
    return values


def merge_subcircuit(lines, keep=()):
    """MOS fingers that share gate, bulk, length and both diffusion nets become one device of their summed width,
    areas and finger count, and every other line stays as it is. Fingers on a net in keep stay apart."""
    kept, groups = [], collections.OrderedDict()
    for line in lines:
        words = line.split()
        if len(words) >= 6 and words[5] in MOS_MODELS and not set(words[1:5]) & set(keep):
            drain, gate, source, bulk, model = words[1:6]
            values = parameters(words[6:], line)
            key = (model, gate, bulk, spice_number(values["l"]), frozenset((drain, source)))
            groups.setdefault(key, []).append((drain, source, values))
        elif (words and words[0].lower().startswith("x") and any(model in words for model in MOS_MODELS)
              and not (len(words) >= 6 and words[5] in MOS_MODELS)):
            raise NetlistError(f"unread transistor line: {line.strip()}")
        else:
            kept.append(line)
    merged = []
    for index, ((model, gate, bulk, length, _), fingers) in enumerate(groups.items()):
        drain, source, first = fingers[0]
        total = collections.Counter()
        count = 0
        for finger_drain, _, values in fingers:
            count += int(values.get("ng", "1"))
            for name in AREA_PARAMETERS:
                # a finger drawn the other way round has its source and drain areas swapped
                own = name if finger_drain == drain else SWAPPED.get(name, name)
                total[name] += spice_number(values[own])
        extra = "".join(f" {name}={text}" for name, text in first.items()
                        if name not in AREA_PARAMETERS + ("l", "ng"))
        merged.append(f"Xmerged{index} {drain} {gate} {source} {bulk} {model} w={total['w']:.6g} l={length:.6g} "
                      f"ng={count} as={total['as']:.6g} ad={total['ad']:.6g} ps={total['ps']:.6g} "
                      f"pd={total['pd']:.6g}{extra}\n")
    ends = next((index for index, line in enumerate(kept) if line.lower().startswith(".ends")), None)
    if ends is None:
        raise NetlistError("subcircuit without .ends")
    return kept[:ends] + merged + kept[ends:]


def ground_couplings(lines, ground, supplies):
    """each capacitor between two nets that are not supplies becomes one of the same value from each net to
    ground, which keeps every net's total and drops the coupling from the matrix"""
    kept, grounded = [], collections.OrderedDict()
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Cc":
            if len(words) != 4:
                raise NetlistError(f"unread capacitor line: {line.strip()}")
            first, second, value = words[1], words[2], spice_number(words[3])
            if first not in supplies and second not in supplies:
                for net in (first, second):
                    grounded[net] = grounded.get(net, 0.0) + value
                continue
        kept.append(line)
    ends = next((index for index, line in enumerate(kept) if line.lower().startswith(".ends")), None)
    if ends is None:
        raise NetlistError("subcircuit without .ends")
    added = [f"Cground{index} {net} {ground} {value:.6g}\n" for index, (net, value) in enumerate(grounded.items())]
    return kept[:ends] + added + kept[ends:]


def merge(text, cell, keep=(), ground=None, supplies=("vdd", "vss")):
    lines = text.splitlines(keepends=True)
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise NetlistError(f"no subcircuit {cell}")
    end = next((index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise NetlistError(f"subcircuit {cell} without .ends")
    body = merge_subcircuit(lines[start:end + 1], keep)
    note = f"* {cell} as Magic extracted it, with parallel MOS fingers merged by tools/merge_fingers.py\n"
    if ground is not None:
        if ground not in supplies:
            raise NetlistError(f"the ground net {ground} is not among the supplies {' '.join(supplies)}")
        body = ground_couplings(body, ground, supplies)
        note += f"* and the capacitors between two of its nets other than the supplies moved to {ground}\n"
    return "".join([note] + lines[:start] + body + lines[end + 1:])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel MOS fingers of an extracted netlist.")
    parser.add_argument("netlist")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--keep", nargs="*", default=[], metavar="NET",
                        help="nets whose fingers stay as extracted")
    parser.add_argument("--ground-coupling", metavar="NET",
                        help="move each capacitor between two nets that are not supplies to this supply")
    parser.add_argument("--supplies", nargs="+", default=["vdd", "vss"], metavar="NET")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.netlist) as source:
            text = merge(source.read(), arguments.cell, arguments.keep, arguments.ground_coupling,
                         tuple(arguments.supplies))
    except (OSError, NetlistError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    with open(arguments.out, "w") as output:
        output.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
