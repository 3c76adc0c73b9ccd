"""Wiring capacitance of chosen nets in an extracted netlist: net_caps.py NETLIST NET...

Sums every wire capacitor (Cw...) with one end on the net, whatever the other
end, and prints "NET = fF" per net. A net that no wire capacitor touches fails,
since its name is then most likely wrong.
"""
import sys

from merge_fingers import logical_lines, number


def net_caps(text, nets):
    wanted = {net.lower(): net for net in nets}
    total = {net: 0.0 for net in nets}
    seen = set()
    for line in logical_lines(text):
        words = line.split()
        if not words or not words[0].lower().startswith("cw"):
            continue
        if len(words) != 4:
            raise ValueError(f"unreadable wire capacitor: {line}")
        value = number(words[3])
        for node in {words[1].lower(), words[2].lower()}:
            if node in wanted:
                total[wanted[node]] += value
                seen.add(wanted[node])
    missing = [net for net in nets if net not in seen]
    if missing:
        raise ValueError(f"no wire capacitor on {' '.join(missing)}")
    return {net: farads * 1e15 for net, farads in total.items()}


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__.splitlines()[0])
    try:
        caps = net_caps(open(argv[1]).read(), argv[2:])
    except (OSError, ValueError) as error:
        raise SystemExit(f"net_caps: {error}")
    for net, femtofarads in caps.items():
        print(f"{net} = {femtofarads:.2f} fF")


if __name__ == "__main__":
    main(sys.argv)
