# ----------------------------------------------------------------------------
# fingers.py                   parallel fingers of an extraction joined
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTIONS = ("ad", "as", "pd", "ps")
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class FingerError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        raise FingerError(f"cannot read the value '{text}'")
    return float(match.group(1)) * SCALE[match.group(2) or ""]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


# ----------------------------------------------------------------------------
# Joining
# ----------------------------------------------------------------------------
# Magic writes each finger of a multi-finger device as its own transistor.
# The fingers are joined as one kit device with m equal to their count and
# the junction areas and perimeters averaged per finger. The kit's nf would
# change the model's gate-edge charge, while m gives exactly the currents and
# charges of the separate fingers, because the junction model is linear in
# area and perimeter.

def parse_mos(line):
    words = line.split()
    if len(words) < 6 or words[5].lower() not in MOS_MODELS:
        return None
    name, drain, gate, source, bulk, model = words[:6]
    params = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise FingerError(f"unexpected word '{word}' in '{line[:80]}'")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l", *JUNCTIONS):
        if key not in params:
            raise FingerError(f"{name} has no {key}")
    if params.get("m", "1") not in ("1", "1.0") or params.get("ng", "1") not in ("1", "1.0"):
        raise FingerError(f"{name} is already multiplied")
    return name, drain, gate, source, bulk, model, params


def join(lines):
    """The lines of one subcircuit body with parallel fingers joined."""
    groups = OrderedDict()
    others = []
    for line in lines:
        mos = parse_mos(line) if line[:1] in "xX" else None
        if mos is None:
            others.append(line)
            continue
        name, drain, gate, source, bulk, model, params = mos
        junctions = {key: number(params[key]) for key in JUNCTIONS}
        if drain > source:
            drain, source = source, drain
            junctions = {"ad": junctions["as"], "as": junctions["ad"],
                         "pd": junctions["ps"], "ps": junctions["pd"]}
        rest = tuple((key, value) for key, value in params.items() if key not in JUNCTIONS)
        key = (drain, gate, source, bulk, model.lower(), rest)
        groups.setdefault(key, []).append(junctions)

    joined = []
    for index, ((drain, gate, source, bulk, model, rest), fingers) in enumerate(groups.items()):
        count = len(fingers)
        words = [f"XJ{index}", drain, gate, source, bulk, model]
        words += [f"{key}={value}" for key, value in rest if key not in ("m", "ng")]
        words += [f"{key}={sum(finger[key] for finger in fingers) / count:.6g}" for key in JUNCTIONS]
        if count > 1:
            words.append(f"m={count}")
        joined.append(" ".join(words))
    return others, joined, sum(len(fingers) for fingers in groups.values())


def join_netlist(text, cell):
    """A Magic netlist of cell, its transistors joined, as new text."""
    out, body, inside, found = [], [], False, None
    for line in logical_lines(text):
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            inside = True
            out.append(line)
            continue
        if inside and words and words[0].lower() == ".ends":
            others, joined, fingers = join(body)
            out += others + joined + [line]
            found = (fingers, len(joined))
            inside = False
            continue
        (body if inside else out).append(line)
    if found is None or inside:
        raise FingerError(f"no complete .subckt {cell}")
    if found[0] == 0:
        raise FingerError(f"no kit transistor in {cell}")
    return "\n".join(out) + "\n", found


def main(argv=None):
    parser = argparse.ArgumentParser(description="join the parallel fingers of a Magic extraction")
    parser.add_argument("cell")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    try:
        text = args.source.read_text()
        if not text.startswith(f"* {args.cell}, extracted by Magic"):
            raise FingerError(f"{args.source} is no Magic extraction of {args.cell}")
        joined, (fingers, devices) = join_netlist(text, args.cell)
    except (OSError, FingerError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    header = (f"* {args.cell}, extracted by Magic, with its {fingers} transistor fingers joined into "
              f"{devices} devices by harsigma/fingers.py; generated, do not edit\n")
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(header + joined.split("\n", 1)[1])
    print(f"{args.cell}: {fingers} fingers joined into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
