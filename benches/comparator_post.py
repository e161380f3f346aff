import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^([a-z_]+)_(\d+) = (\S+)$")
KEYS = ("positive", "after_large", "delay_ns", "bit", "vin_mv", "kick_mv", "kick_cm_mv")
FLAGS = ("positive", "after_large", "bit")


class PostError(ValueError):
    pass


def read_decisions(text):
    """{number: {key: value}} of every decision that the comparator bench printed."""
    decisions = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line.strip())
        if not match or match.group(1) not in KEYS:
            continue
        key, index, value = match.group(1), int(match.group(2)), match.group(3)
        try:
            value = float(value)
        except ValueError:
            raise PostError(f"line {number}: {key}_{index} is not a number: {value!r}") from None
        if not math.isfinite(value):
            raise PostError(f"line {number}: {key}_{index} is not finite")
        entry = decisions.setdefault(index, {})
        if key in entry:
            raise PostError(f"line {number}: {key}_{index} printed twice")
        entry[key] = value
    if not decisions:
        raise PostError("the run printed no decision")
    for index, entry in sorted(decisions.items()):
        missing = [key for key in KEYS if key not in entry]
        if missing:
            raise PostError(f"decision {index} lacks {', '.join(missing)}")
        for key in FLAGS:
            if key != "bit" and entry[key] not in (0.0, 1.0):
                raise PostError(f"decision {index}: {key} must be 0 or 1, got {entry[key]}")
        if not -0.05 <= entry["bit"] <= 1.05:
            raise PostError(f"decision {index}: the bit reads {entry['bit']} of the supply")
        if (entry["vin_mv"] > 0) != (entry["positive"] == 1.0) or entry["vin_mv"] == 0:
            raise PostError(f"decision {index}: the input of {entry['vin_mv']} mV has the wrong sign")
    return decisions


def summary(decisions):
    """The worst delay of each sign, the decisions that went wrong, the least input and the largest kickback."""
    by_sign = {True: [], False: []}
    wrong = memory = 0
    for entry in decisions.values():
        positive = entry["positive"] == 1.0
        by_sign[positive].append(entry["delay_ns"])
        missed = (entry["bit"] > 0.5) != positive
        wrong += missed
        memory += missed and entry["after_large"] == 1.0
    for positive, delays in by_sign.items():
        if not delays:
            raise PostError(f"no decision of a {'positive' if positive else 'negative'} input")
    if not any(entry["after_large"] == 1.0 for entry in decisions.values()):
        raise PostError("no decision follows a large input, so memory is not measured")
    delays = [entry["delay_ns"] for entry in decisions.values()]
    if min(delays) <= 0:
        raise PostError(f"a delay of {min(delays)} ns is not after the latch edge")
    return {
        "delay_pos_ns": max(by_sign[True]),
        "delay_neg_ns": max(by_sign[False]),
        "delay_ns": max(delays),
        "vin_mv": min(abs(entry["vin_mv"]) for entry in decisions.values()),
        "kick_mv": max(entry["kick_mv"] for entry in decisions.values()),
        "kick_cm_mv": max(entry["kick_cm_mv"] for entry in decisions.values()),
        "wrong": wrong,
        "memory": memory,
    }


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
