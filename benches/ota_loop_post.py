import cmath
import math
import os
import sys
from pathlib import Path

WINDOW_PERIODS = 4


class PostError(ValueError):
    pass


def read_record(path):
    """Time, differential output and differential input, as wrdata wrote them after linearize."""
    try:
        lines = Path(path).read_text().split("\n")
    except FileNotFoundError:
        raise PostError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(v) for v in fields]
        except ValueError:
            if number == 1:
                continue
            raise PostError(f"{path}:{number}: unreadable line")
        if len(values) != 3:
            raise PostError(f"{path}:{number}: expected time, output and input")
        rows.append(tuple(values))
    if len(rows) < 100:
        raise PostError(f"{path}: {len(rows)} samples, too few")
    return rows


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
        settings = dict(line.split("=") for line in (folder / "ota_loop_tones.txt").read_text().split())
        tones = [float(v) for v in settings["tones"].split(",")]
        start, stop = float(settings["start"]), float(settings["stop"])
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
