import sys
from pathlib import Path

# Import the measurement code of this checkout first, since the installed arrangelib may be another clone's.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from arrangelib.measure import (MeasureError, average_between, measured_edges, mid_supply,  # noqa: E402
                                read_waveforms, run_folder)

SETTLE = 2
PERIODS = 6
FILE_NAME = "supply.data"
OUTPUT = "v(fout)"
CURRENT = "i(vsupply)"


class PostError(Exception):
    pass


def main() -> int:
    try:
        level = mid_supply()
        waves = read_waveforms(run_folder() / FILE_NAME, (OUTPUT, CURRENT))
        output, current = waves[OUTPUT], waves[CURRENT]
        edges = measured_edges(output.time, output.value, level, SETTLE, PERIODS)
        start, stop = float(edges[0]), float(edges[-1])

        # ngspice counts a source's current from its plus node through it, so a supply that feeds the
        # circuit reads negative
        supply = -1e6 * average_between(current.time, current.value, start, stop)
        if supply <= 0:
            raise PostError(f"{CURRENT} averages {-supply:+.4g} uA from {start * 1e6:.4f} to {stop * 1e6:.4f} us, "
                            f"so the supply takes current in rather than feeding the circuit")
        print(f"{PERIODS} periods from {start * 1e6:.4f} to {stop * 1e6:.4f} us, at "
              f"{PERIODS / (stop - start) / 1e6:.6f} MHz")
    except (MeasureError, PostError) as error:
        print(f"supply_post: error: {error}", file=sys.stderr)
        return 1
    print(f"idd_avg_ua = {supply:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
