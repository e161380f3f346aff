import argparse
import math
import sys

import numpy as np

RECORD = 2 ** 19
FS = 640e3
CENTRE = 80e3
TONE_CYCLES = 65537  # 80001.2 Hz in 2^19 samples, prime, so every phase of the tone is visited
MAIN_LOBE = 1  # a coherent tone under a Hann window fills its own bin and one on each side
GUARD = 3  # bins each side of the tone left out of the noise
STRAY = 100.0  # a band component this much above the tone's bin means the tone is not where it was said to be


class SnrError(ValueError):
    pass


def spectrum(record, segments=1):
    """One-sided power spectrum (V^2 per bin) of a Hann-windowed record, averaged over equal segments."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) == 0:
        raise SnrError("the record is empty or not a vector")
    if not np.all(np.isfinite(record)):
        raise SnrError("the record holds values that are not finite")
    if segments < 1 or len(record) % segments:
        raise SnrError(f"{len(record)} samples do not split into {segments} equal segments")
    length = len(record) // segments
    window = np.hanning(length + 1)[:-1]  # periodic Hann, so a coherent tone stays in three bins
    power = np.zeros(length // 2 + 1)
    for piece in record.reshape(segments, length):
        power += np.abs(np.fft.rfft(piece * window)) ** 2
    return 2 * power / (segments * np.sum(window ** 2) * length)


def snr(record, fs=FS, centre=CENTRE, bandwidth=100.0, cycles=TONE_CYCLES, segments=1, length=RECORD):
    """SNR in dB of a coherent tone over the band centre +- bandwidth/2, with the noise of the bins read
    scaled to the whole band. Returns (snr_db, signal_v2, noise_v2)."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) != length:
        raise SnrError(f"the record holds {record.size} samples, not {length}")
    if not (fs > 0 and bandwidth > 0 and 0 < centre < fs / 2):
        raise SnrError("fs, centre and bandwidth must be positive, with the centre below fs/2")
    if cycles <= 0 or cycles % segments:
        raise SnrError(f"the tone must make a whole number of cycles in each of the {segments} segments")
    power = spectrum(record, segments)
    bins = length // segments
    step = fs / bins
    tone = cycles // segments
    low = math.ceil((centre - bandwidth / 2) / step)
    high = math.floor((centre + bandwidth / 2) / step)
    if high >= len(power):
        raise SnrError("the band reaches past fs/2")
    if not (low + GUARD <= tone <= high - GUARD):
        raise SnrError(f"the tone at {tone * step:.1f} Hz and its guard bins are not inside "
                       f"{centre - bandwidth / 2:.1f} to {centre + bandwidth / 2:.1f} Hz")
    band = np.arange(low, high + 1)
    noise_bins = band[np.abs(band - tone) > GUARD]
    if len(noise_bins) < 4:
        raise SnrError("fewer than four bins read noise in the band")
    strongest = int(band[np.argmax(power[band])])
    if abs(strongest - tone) > GUARD and power[strongest] > STRAY * power[tone]:
        raise SnrError(f"the band's strongest component is at {strongest * step:.1f} Hz, not at the tone "
                       f"({tone * step:.1f} Hz)")
    per_bin = float(np.mean(power[noise_bins]))
    noise = per_bin * bandwidth / step
    lobe = power[tone - MAIN_LOBE:tone + MAIN_LOBE + 1]
    signal = float(np.sum(lobe)) - per_bin * len(lobe)
    if noise <= 0:
        raise SnrError("the band holds no noise, so the SNR is not defined")
    if signal <= 0:
        return -math.inf, signal, noise
    return 10 * math.log10(signal / noise), signal, noise


def read_record(path):
    values = []
    with open(path, encoding="utf-8") as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            try:
                values.append(float(text.split()[-1]))
            except ValueError:
                raise SnrError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    return np.array(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNR of a bit stream or sampled record with a coherent tone near 80 kHz.")
    parser.add_argument("record", help="one sample per line (the last field of each line is read)")
    parser.add_argument("--fs", type=float, default=FS)
    parser.add_argument("--cycles", type=int, default=TONE_CYCLES)
    parser.add_argument("--segments", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        record = read_record(args.record)
        for bandwidth in (100.0, 1000.0):
            value, _, _ = snr(record, fs=args.fs, bandwidth=bandwidth, cycles=args.cycles, segments=args.segments)
            print(f"snr over {bandwidth:.0f} Hz: {value:.2f} dB")
    except (OSError, SnrError) as error:
        sys.exit(f"snr: {error}")


if __name__ == "__main__":
    main()
