import re
import sys
from pathlib import Path

PARAMETER = re.compile(r"(\w+)=(\S*)")
GEOMETRY = {"w", "l", "width", "length"}             # as xschem writes them on a device line, in um
NUMBER = re.compile(r"([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?")


def positive(value):
    return NUMBER.fullmatch(value) is not None and 0 < float(value) < float("inf")


def statements(text):
    """(line number, text) of every line of a netlist, a statement's continuation lines joined to it.

    Comments and the lines of a .control block are left out, since they hold no device.
    """
    found, control = [], False
    for number, line in enumerate(text.splitlines(), 1):
        word = line.split(maxsplit=1)[0].lower() if line.strip() else ""
        if control or word == ".control":
            control = word != ".endc"
            continue
        if line.startswith("*"):
            continue
        if line.startswith("+") and found:
            found[-1] = (found[-1][0], found[-1][1] + " " + line[1:])
        else:
            found.append((number, line))
    return found


def problems(path):
    """Lines of an xschem netlist that carry a value xschem could not evaluate or a device no kit can hold."""
    path = Path(path)
    if not path.is_file() or not path.read_text().strip():
        return [f"{path}: missing or empty netlist"]
    found = []
    text = path.read_text()
    if ".subckt" not in text.lower():
        found.append(f"{path}: no .subckt; xschem needs top_is_subckt")
    for number, line in statements(text):
        device = not line.startswith(".")
        for name, value in PARAMETER.findall(line):
            if not value or "?" in value:
                found.append(f"{path}:{number}: {name} has no value, because a tcl proc of xschem/xschemrc "
                             f"refused its input or xschem could not evaluate it (xschem -r prints why): {line}")
            elif name.lower() == "m" and not (value.isdigit() and int(value) > 0):
                found.append(f"{path}:{number}: m must be a positive integer: {line}")
            elif device and name.lower() in GEOMETRY and not positive(value):
                found.append(f"{path}:{number}: {name} must be a positive number of um: {line}")
    return found


if __name__ == "__main__":
    messages = [message for path in sys.argv[1:] for message in problems(path)]
    if not sys.argv[1:]:
        messages = ["usage: netlist_check.py NETLIST ..."]
    if messages:
        print("\n".join(messages), file=sys.stderr)
        sys.exit(1)
