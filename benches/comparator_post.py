import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^([a-z_]+)_(\d+) = (\S+)$")
COUNT = re.compile(r"^decisions = (\S+)$")
KEYS = ("positive", "after_large", "delay_latch_ns", "held", "bit", "bitb", "vin_mv", "kick_mv", "kick_cm_mv")
BIT_DELAYS = ("delay_bit_ns", "delay_bitb_ns")
FLAGS = ("positive", "after_large")
LEVELS = {"held": "the bit before the edge", "bit": "BIT", "bitb": "BITB"}
BAND = 0.1                                              # of the supply, from either rail


class PostError(ValueError):
    pass


def number(text, name, line):
    try:
        value = float(text)
    except ValueError:
        raise PostError(f"line {line}: {name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise PostError(f"line {line}: {name} is not finite")
    return value


def high(value, index, key):
    """True for a level within BAND of VDD, False within BAND of VSS; anything between refuses the run."""
    if not -0.05 <= value <= 1.05:
        raise PostError(f"decision {index}: {LEVELS[key]} reads {value} of the supply, beyond the rails")
    if BAND <= value <= 1 - BAND:
        raise PostError(f"decision {index}: {LEVELS[key]} reads {value} of the supply, not within "
                        f"{BAND:.0%} of a rail")
    return value > 0.5


def read_decisions(text):
    """{number: {key: value}} of every decision that the comparator bench printed, with flip set."""
    decisions = {}
    count = None
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        match = COUNT.match(line)
        if match:
            if count is not None:
                raise PostError(f"line {line_number}: decisions printed twice")
            count = number(match.group(1), "decisions", line_number)
            continue
        match = LINE.match(line)
        if not match or match.group(1) not in KEYS + BIT_DELAYS:
            continue
        key, index = match.group(1), int(match.group(2))
        value = number(match.group(3), f"{key}_{index}", line_number)
        entry = decisions.setdefault(index, {})
        if key in entry:
            raise PostError(f"line {line_number}: {key}_{index} printed twice")
        entry[key] = value
    if count is None:
        raise PostError("the run printed no count of decisions")
    if count < 1 or count != int(count):
        raise PostError(f"the count of decisions is {count}")
    extra = sorted(set(decisions) - set(range(int(count))))
    if extra:
        raise PostError(f"decision {extra[0]} is past the {int(count)} decisions of the run")

    for index in range(int(count)):
        entry = decisions.get(index, {})
        missing = [key for key in KEYS if key not in entry]
        if missing:
            raise PostError(f"decision {index} lacks {', '.join(missing)}")
        for key in FLAGS:
            if entry[key] not in (0.0, 1.0):
                raise PostError(f"decision {index}: {key} must be 0 or 1, got {entry[key]}")
        held, bit, bitb = (high(entry[key], index, key) for key in LEVELS)
        if bit == bitb:
            raise PostError(f"decision {index}: BIT and BITB both end {'high' if bit else 'low'}")
        if index > 0 and held != (decisions[index - 1]["bit"] > 0.5):
            raise PostError(f"decision {index}: the bit before the edge is not the bit of decision {index - 1}")
        entry["flip"] = held != bit
        printed = [key for key in BIT_DELAYS if key in entry]
        if entry["flip"] and len(printed) < len(BIT_DELAYS):
            lacking = [key for key in BIT_DELAYS if key not in entry]
            raise PostError(f"decision {index} changes the bit but lacks {', '.join(lacking)}")
        if not entry["flip"] and printed:
            raise PostError(f"decision {index} keeps the bit but prints {', '.join(printed)}")
        if (entry["vin_mv"] > 0) != (entry["positive"] == 1.0) or entry["vin_mv"] == 0:
            raise PostError(f"decision {index}: the input of {entry['vin_mv']} mV has the wrong sign")
    return decisions


def summary(decisions):
    """The worst delays of each kind, the decisions that went wrong, the least input and the largest kickback."""
    entries = [decisions[index] for index in sorted(decisions)]
    for entry in entries:
        delays = [entry["delay_latch_ns"]] + [entry[key] for key in BIT_DELAYS if entry["flip"]]
        if min(delays) <= 0:
            raise PostError(f"a delay of {min(delays)} ns is not after the latch edge")
        entry["delay_ns"] = max(delays)

    for positive in (1.0, 0.0):
        if not any(entry["positive"] == positive for entry in entries):
            raise PostError(f"no decision of a {'positive' if positive else 'negative'} input")
    if not any(entry["after_large"] == 1.0 for entry in entries):
        raise PostError("no decision follows a large input, so memory is not measured")
    if not any(entry["positive"] == before["positive"] for before, entry in zip(entries, entries[1:])):
        raise PostError("no input has the sign of the one before it, so no decision should keep the bit")

    wrong = memory = 0
    for entry in entries:
        missed = (entry["bit"] > 0.5) != (entry["positive"] == 1.0)
        wrong += missed
        memory += missed and entry["after_large"] == 1.0

    flips = [entry for entry in entries if entry["flip"]]
    repeats = [entry for entry in entries if not entry["flip"]]
    figures = {
        "delay_ns": max(entry["delay_ns"] for entry in entries),
        "delay_latch_ns": max(entry["delay_latch_ns"] for entry in entries),
        "delay_pos_ns": max(entry["delay_ns"] for entry in entries if entry["positive"] == 1.0),
        "delay_neg_ns": max(entry["delay_ns"] for entry in entries if entry["positive"] == 0.0),
    }
    # A right run both changes and keeps the bit, so a kind can be missing only where wrong counts.
    if flips:
        figures["delay_bit_ns"] = max(entry[key] for entry in flips for key in BIT_DELAYS)
        figures["delay_latch_flip_ns"] = max(entry["delay_latch_ns"] for entry in flips)
    if repeats:
        figures["delay_latch_repeat_ns"] = max(entry["delay_latch_ns"] for entry in repeats)
    figures.update({
        "flips": len(flips),
        "repeats": len(repeats),
        "vin_mv": min(abs(entry["vin_mv"]) for entry in entries),
        "kick_mv": max(entry["kick_mv"] for entry in entries),
        "kick_cm_mv": max(entry["kick_cm_mv"] for entry in entries),
        "wrong": wrong,
        "memory": memory,
    })
    return figures


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        figures = summary(read_decisions(path.read_text()))
    except (PostError, OSError) as error:
        sys.exit(f"comparator_post: {path}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
