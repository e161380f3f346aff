import re
import sys
from pathlib import Path

PARAMETER = re.compile(r"(\w+)=(\S*)")


def problems(path):
    """Lines of an xschem netlist that carry a value xschem could not evaluate."""
    path = Path(path)
    if not path.is_file() or not path.read_text().strip():
        return [f"{path}: missing or empty netlist"]
    found = []
    text = path.read_text()
    if ".subckt" not in text.lower():
        found.append(f"{path}: no .subckt; xschem needs top_is_subckt")
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("*"):
            continue
        for name, value in PARAMETER.findall(line):
            if not value or "?" in value:
                found.append(f"{path}:{number}: {name} has no value: {line}")
            elif name.lower() == "m" and not (value.isdigit() and int(value) > 0):
                found.append(f"{path}:{number}: m must be a positive integer: {line}")
    return found


if __name__ == "__main__":
    messages = [message for path in sys.argv[1:] for message in problems(path)]
    if not sys.argv[1:]:
        messages = ["usage: netlist_check.py NETLIST ..."]
    if messages:
        print("\n".join(messages), file=sys.stderr)
        sys.exit(1)
