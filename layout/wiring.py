"""Prints the wiring capacitance of each net in an extracted netlist, largest first, and the total."""
import sys

NETLIST = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/dcca.spice"
COUNT = int(sys.argv[2]) if len(sys.argv) > 2 else 25
RAILS = {"vdd", "vss"}


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def main():
    nets, total, rails = {}, 0.0, 0.0
    lines = [line for line in open(NETLIST) if line[:1] in "cC"]
    if not lines:
        sys.exit(f"{NETLIST}: no capacitors")
    for line in lines:
        words = line.split()
        first, second, farads = words[1], words[2], value(words[3])
        femto = farads * 1e15
        total += femto
        if first in RAILS or second in RAILS:
            rails += femto
        for net in {first, second}:
            nets[net] = nets.get(net, 0.0) + femto

    signals = sorted(((c, n) for n, c in nets.items() if n not in RAILS), reverse=True)
    print(f"{'net':<16} {'fF':>8}")
    for femto, net in signals[:COUNT]:
        print(f"{net:<16} {femto:8.1f}")
    print(f"total wiring {total:.0f} fF, {rails:.0f} fF of it to vdd and vss")


if __name__ == "__main__":
    main()
