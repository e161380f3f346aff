import cmath
import math
import os
import sys
from pathlib import Path

WINDOW_PERIODS = 4
HEADER = ["time", "vod", "vid"]
SETTINGS = ("tones", "start", "stop")


class PostError(ValueError):
    pass


def read_record(path):
    """Time, differential output and differential input, as wrdata wrote them after linearize."""
    try:
        lines = Path(path).read_text().split("\n")
    except FileNotFoundError:
        raise PostError(f"{path}: no such file")
    # The header names the columns, so a record written with its vectors swapped is refused.
    if lines[0].split() != HEADER:
        raise PostError(f"{path}:1: expected the header '{' '.join(HEADER)}'")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(v) for v in fields]
        except ValueError:
            raise PostError(f"{path}:{number}: unreadable line")
        if not all(math.isfinite(v) for v in values):
            raise PostError(f"{path}:{number}: a value is not finite")
        if len(values) != 3:
            raise PostError(f"{path}:{number}: expected time, output and input")
        rows.append(tuple(values))
    if len(rows) < 100:
        raise PostError(f"{path}: {len(rows)} samples, too few")
    return rows


def read_settings(path):
    """Tones and DFT window from words of the form key=value."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise PostError(f"{path}: no such file")
    settings = {}
    for word in text.split():
        key, equals, value = word.partition("=")
        if not equals or key not in SETTINGS or key in settings:
            raise PostError(f"{path}: unexpected word {word!r}; expected each of {', '.join(SETTINGS)} "
                            f"once as key=value")
        settings[key] = value
    for key in SETTINGS:
        if key not in settings:
            raise PostError(f"{path}: {key} is missing")
    try:
        # ngspice's echo splits words at commas, so the bench joins the tones with colons
        tones = [float(v) for v in settings["tones"].split(":")]
        start, stop = float(settings["start"]), float(settings["stop"])
    except ValueError:
        raise PostError(f"{path}: tones, start and stop must be numbers")
    if not all(math.isfinite(v) and v > 0 for v in tones) or not 0 <= start < stop < math.inf:
        raise PostError(f"{path}: the tones must lie above zero and the window must satisfy 0 <= start < stop")

    # The DFT is exact only over whole periods of every tone.
    for frequency in tones:
        periods = (stop - start) * frequency
        if periods < WINDOW_PERIODS - 1e-6 or abs(periods - round(periods)) > 1e-6:
            raise PostError(f"{path}: the window holds {periods:.6g} periods of {frequency / 1e6:g} MHz; "
                            f"it must hold a whole number, at least {WINDOW_PERIODS}")
    return tones, start, stop


def phasor(rows, frequency, start, stop):
    """Complex amplitude of output and input at one tone over [start, stop)."""
    out = inp = 0j
    count = 0
    for t, vod, vid in rows:
        if start <= t < stop:
            turn = cmath.exp(-2j * math.pi * frequency * t)
            out += vod * turn
            inp += vid * turn
            count += 1
    if count < 8 * (stop - start) * frequency:
        raise PostError(f"{count} samples in the window cannot resolve {frequency / 1e6:g} MHz")
    return out / count, inp / count


def loop_gains(rows, tones, start, stop):
    if not (rows[0][0] <= start and stop <= rows[-1][0]):
        raise PostError(f"the window {start:g} s to {stop:g} s is not inside the record "
                        f"({rows[0][0]:g} s to {rows[-1][0]:g} s)")
    return [(f, out / inp) for f, (out, inp) in ((f, phasor(rows, f, start, stop)) for f in tones)]


def crossover(gains):
    """Frequency and phase margin where the loop gain falls through one, by log interpolation."""
    gains = sorted(gains, key=lambda gain: gain[0])
    phases = []
    previous = 0.0
    for _, value in gains:
        phase = math.degrees(cmath.phase(value))
        while phase - previous > 180:
            phase -= 360
        while phase - previous < -180:
            phase += 360
        phases.append(phase)
        previous = phase
    for k in range(len(gains) - 1):
        (f0, g0), (f1, g1) = gains[k], gains[k + 1]
        if abs(g0) >= 1 > abs(g1):
            t = math.log(abs(g0)) / (math.log(abs(g0)) - math.log(abs(g1)))
            frequency = math.exp(math.log(f0) + t * (math.log(f1) - math.log(f0)))
            phase = phases[k] + t * (phases[k + 1] - phases[k])
            return frequency, 180 + phase
    raise PostError("the loop gain does not fall through one between the lowest and the highest tone: "
                    + ", ".join(f"{f / 1e6:g} MHz {abs(g):.3g}" for f, g in gains))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        tones, start, stop = read_settings(folder / "ota_loop_tones.txt")
        gains = loop_gains(read_record(folder / "ota_loop_record.txt"), tones, start, stop)
        frequency, margin = crossover(gains)
    except (PostError, OSError, KeyError, ValueError) as error:
        sys.exit(f"ota_loop_post: {error}")
    for f, value in gains:
        print(f"loop gain at {f / 1e6:g} MHz: {abs(value):.4g}, {math.degrees(cmath.phase(value)):.2f} deg")
    print(f"ugf_mhz = {frequency / 1e6:.4f}")
    print(f"pm_deg = {margin:.2f}")


if __name__ == "__main__":
    main()
