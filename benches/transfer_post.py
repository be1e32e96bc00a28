import math
import os
import re
import sys
from pathlib import Path

# Import the measurement code of this checkout first, since the installed arrangelib may be another clone's.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from arrangelib.measure import (MeasureError, count_frequency, difference_pct, fft_frequency,  # noqa: E402
                                greatest_difference_pct, nonlinearity_pct, read_waveform, slope)

STEPS_MV = tuple(range(600, 1801, 200))
SETTLE = 2
PERIODS = 6
VECTOR = "v(fout)"
FILE_NAME = re.compile(r"transfer_vi(\d{4})\.data")


class PostError(Exception):
    pass


def mid_supply() -> float:
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise PostError("SIGNOFF_VDD is not set, so there is no mid-supply level to count edges at")
    try:
        vdd = float(text)
    except ValueError:
        raise PostError(f"SIGNOFF_VDD = {text!r} is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise PostError(f"SIGNOFF_VDD = {text!r} is not a supply voltage")
    return vdd / 2


def step_files() -> list[tuple[float, Path]]:
    """Each step's input in volts and its waveform, exactly the steps of the transfer bench."""
    text = os.environ.get("SIGNOFF_DIR")
    if not text:
        raise PostError("SIGNOFF_DIR is not set, so there is no run folder to read")
    folder = Path(text)
    if not folder.is_dir():
        raise PostError(f"the run folder {folder} does not exist")
    found = {}
    for path in sorted(folder.glob("transfer_vi*.data")):
        match = FILE_NAME.fullmatch(path.name)
        if match is None:
            raise PostError(f"{path.name} in {folder} is not named transfer_vi<VI in mV, four digits>.data")
        found[int(match.group(1))] = path
    missing = [f"{step / 1000:g}" for step in STEPS_MV if step not in found]
    extra = [f"{step / 1000:g}" for step in sorted(found) if step not in STEPS_MV]
    if missing:
        raise PostError(f"no waveform for VI = {', '.join(missing)} V in {folder}")
    if extra:
        raise PostError(f"waveforms for VI = {', '.join(extra)} V in {folder}, which is no step of the bench")
    return [(step / 1000, found[step]) for step in STEPS_MV]


def main() -> int:
    try:
        level = mid_supply()
        steps = step_files()
        counts, ffts = [], []
        for vi, path in steps:
            wave = read_waveform(path, VECTOR)
            counts.append(count_frequency(wave.time, wave.value, level, SETTLE, PERIODS))
            ffts.append(fft_frequency(wave.time, wave.value, level, SETTLE, PERIODS))
            print(f"step at VI {vi:.1f} V: count {counts[-1] / 1e6:.6f} MHz, FFT {ffts[-1] / 1e6:.6f} MHz, "
                  f"FFT off by {difference_pct(counts[-1], ffts[-1]):+.4f} %")
        inputs = [vi for vi, _ in steps]
        sensitivity = slope(inputs, counts) / 1e6
        nonlinearity = nonlinearity_pct(inputs, counts)
        crosscheck = greatest_difference_pct(counts, ffts)
    except (MeasureError, PostError) as error:
        print(f"transfer_post: error: {error}", file=sys.stderr)
        return 1
    print(f"sensitivity_mhz_per_v = {sensitivity:.5f}")
    print(f"nonlinearity_pct = {nonlinearity:.4f}")
    print(f"count_fft_diff_pct = {crosscheck:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
