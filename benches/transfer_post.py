import re
import sys
from pathlib import Path

# Import the measurement code of this checkout first, since the installed arrangelib may be another clone's.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from arrangelib.measure import (MeasureError, count_frequency, difference_pct, fft_frequency,  # noqa: E402
                                greatest_difference_pct, mid_supply, nonlinearity_pct, read_waveform, run_folder,
                                slope, switch)

STEPS_MV = tuple(range(600, 1801, 200))
OUTER_STEPS_MV = (600, 1800)
SETTLE = 2
PERIODS = 6
VECTOR = "v(fout)"
FILE_NAME = re.compile(r"transfer_vi(\d{4})\.data")


class PostError(Exception):
    pass


def chosen_steps() -> tuple[int, ...]:
    """The transfer bench's steps in mV, or its outer two where the row sets outer_steps."""
    return OUTER_STEPS_MV if switch("outer_steps") else STEPS_MV


def step_files() -> list[tuple[float, Path]]:
    """Each step's input in volts and its waveform, exactly the chosen steps of the transfer bench."""
    folder = run_folder()
    steps = chosen_steps()
    found = {}
    for path in sorted(folder.glob("transfer_vi*.data")):
        match = FILE_NAME.fullmatch(path.name)
        if match is None:
            raise PostError(f"{path.name} in {folder} is not named transfer_vi<VI in mV, four digits>.data")
        found[int(match.group(1))] = path
    missing = [f"{step / 1000:g}" for step in steps if step not in found]
    extra = [f"{step / 1000:g}" for step in sorted(found) if step not in steps]
    if missing:
        raise PostError(f"no waveform for VI = {', '.join(missing)} V in {folder}")
    if extra:
        raise PostError(f"waveforms for VI = {', '.join(extra)} V in {folder}, which is no step of the bench")
    return [(step / 1000, found[step]) for step in steps]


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
        nonlinearity = nonlinearity_pct(inputs, counts) if len(steps) > 2 else None
        crosscheck = greatest_difference_pct(counts, ffts)
    except (MeasureError, PostError) as error:
        print(f"transfer_post: error: {error}", file=sys.stderr)
        return 1
    print(f"sensitivity_mhz_per_v = {sensitivity:.5f}")
    # two steps make no curve, so the outer steps' run has no nonlinearity to print
    if nonlinearity is not None:
        print(f"nonlinearity_pct = {nonlinearity:.4f}")
    print(f"count_fft_diff_pct = {crosscheck:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
