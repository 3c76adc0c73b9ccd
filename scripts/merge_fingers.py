"""Join the fingers of each MOS that Magic extracts one by one: merge_fingers.py IN OUT

Magic writes every finger of a multi-finger transistor as a device of its own.
Simulated that way, ota1 alone holds several hundred PSP instances and the
whole-modulator transient slows by about the same factor. Fingers that share
their gate, bulk, length and the pair of source/drain nets become one device
with the summed width and finger count. The junction areas and perimeters are
summed side by side, so the drain keeps the area drawn on its net, and the
kit's model takes given areas as they are. Every other line passes unchanged.
"""
import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos$", re.I)
SIDES = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def number(text):
    """A SPICE number with its scale suffix, such as 0.38p or 2u."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def logical_lines(text):
    """The netlist's lines with continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ValueError("a continuation line with nothing before it")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    """(name, [d, g, s, b], model, {key: value}) of a kit MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "xX" or not MOS.match(words[5]):
        return None
    values = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep or not value:
            raise ValueError(f"unreadable parameter {word!r} in: {line}")
        values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise ValueError(f"no {key} in: {line}")
    return words[0], words[1:5], words[5], values


def merge(text):
    """The netlist with parallel fingers joined; returns (text, devices before, devices after)."""
    out, groups, before = [], {}, 0
    for line in logical_lines(text):
        try:
            device = parse_mos(line)
        except ValueError as error:
            raise SystemExit(f"merge_fingers: {error}")
        if device is None:
            out.append(line)
            continue
        before += 1
        name, (drain, gate, source, bulk), model, values = device
        if number(values.get("m", "1")) != 1:
            out.append(line)
            continue
        fixed = tuple(sorted((key, value) for key, value in values.items() if key not in ("w", "ng", "ad", "as", "pd", "ps")))
        key = (model.lower(), gate, bulk, frozenset((drain, source)), number(values["l"]), fixed)
        if key not in groups:
            groups[key] = {"name": name, "nodes": [drain, gate, source, bulk], "model": model, "fixed": fixed,
                           "w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "l": values["l"]}
            out.append(key)
        group = groups[key]
        group["w"] += number(values["w"])
        group["ng"] += int(round(number(values.get("ng", "1"))))
        swapped = drain != group["nodes"][0]
        for side in ("ad", "as", "pd", "ps"):
            if side in values:
                group[SIDES[side] if swapped else side] += number(values[side])
    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        group = groups[item]
        words = [group["name"], *group["nodes"], group["model"]]
        words += [f"ad={group['ad'] * 1e12:.6g}p", f"pd={group['pd'] * 1e6:.6g}u",
                  f"as={group['as'] * 1e12:.6g}p", f"ps={group['ps'] * 1e6:.6g}u"]
        words += [f"w={group['w'] * 1e6:.6g}u", f"l={group['l']}", f"ng={group['ng']}"]
        words += [f"{key}={value}" for key, value in group["fixed"] if key != "l"]
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n", before, len(groups)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__.splitlines()[0])
    try:
        text = open(argv[1]).read()
    except OSError as error:
        raise SystemExit(f"merge_fingers: {error}")
    if not re.search(r"(?im)^\.subckt\s", text) or not re.search(r"(?im)^\.ends", text):
        raise SystemExit(f"merge_fingers: {argv[1]} holds no complete .subckt")
    merged, before, after = merge(text)
    if before == 0:
        raise SystemExit(f"merge_fingers: {argv[1]} holds no kit MOS")
    with open(argv[2], "w") as handle:
        handle.write(merged.replace("extracted by Magic", "extracted by Magic, fingers joined by scripts/merge_fingers.py", 1))
    print(f"merge_fingers: {before} MOS fingers into {after} devices")


if __name__ == "__main__":
    main(sys.argv)
