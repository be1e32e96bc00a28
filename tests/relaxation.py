import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

from arrangelib.kit import check_deck, find_kit

CAPACITANCE = 1e-12
LOW = 0.4
HIGH = 0.8
VDD = 1.8

# the current that stands for each input step, I = GAIN (VI - OFFSET)
GAIN = 2e-6
OFFSET = 0.2

# For the first period of the equation the current is half as large again, standing for a start-up,
# so that a measurement that counts the settling periods reads a few percent high.
KICK = 0.5

# Four delays lengthen the period by 4 % at 1 MHz and 16 % at 4 MHz, so that a period lengthened by two
# delays alone would miss the tolerance at every step.
DELAY = 10e-9

STEPS_MV = tuple(range(600, 1801, 200))

# The first run lasts four periods of the equation at steps of at most T/500, and gives the period
# between its third and fourth rising edges, after the raised current. The measured run lasts
# SETTLE + PERIODS + MARGIN of those periods at steps of at most T/2000.
FIRST_RUN_PERIODS = 4
FIRST_RUN_STEPS = 500
SETTLE = 2
PERIODS = 6
MARGIN = 1.5
STEPS = 2000


@dataclass(frozen=True)
class Case:
    """One run of the oscillator: its input, whether the line delays the current's sign, and its file."""

    vi: float
    delayed: bool
    path: str

    @property
    def current(self) -> float:
        return GAIN * (self.vi - OFFSET)


def transfer_cases() -> list[Case]:
    """The seven steps of the transfer bench, without delay into plain/ and with it into delayed/."""
    return [Case(step / 1000, delayed, f"{'delayed' if delayed else 'plain'}/transfer_vi{step:04d}.data")
            for delayed in (False, True) for step in STEPS_MV]


def ideal_frequency(current: float) -> float:
    return current / (2 * CAPACITANCE * (HIGH - LOW))


def deck(cases: list[Case], formats_after: Case | None = None) -> str:
    """An ngspice deck that runs every case in turn and writes each one's output as a wrdata file.

    The capacitor's current is I while the switch is open and -I while it is closed, and larger by KICK
    for one period of the equation from the start. The switch closes above HIGH and opens below LOW, and
    a matched lossless line carries its state to the current's sign after DELAY, or the line's near end
    does so at once in a case without delay. The output is high while the capacitor discharges. After
    ``formats_after`` the same run is written once more in each format that the measurement reads.
    """
    kit = find_kit()
    middle, half = (HIGH + LOW) / 2, (HIGH - LOW) / 2
    lines = [
        "relaxation oscillator for the measurement tests",
        f".lib {kit.spice_library} tt",
        "vin vin 0 dc 1",
        "* the voltage of vkick is the length of the raised current in seconds",
        "vkick kick 0 dc 0",
        f"bcharge 0 c i = {GAIN:g}*(v(vin)-{OFFSET:g})*(1+{KICK:g}*u(v(kick)-time))*(4*v(sign)-1)",
        f"c1 c 0 {CAPACITANCE:g}",
        "s1 state 0 c 0 window",
        f".model window sw vt={middle:g} vh={half:g} ron=1 roff=1e12",
        "vone one 0 dc 1",
        "rpull one state 1meg",
        "edrive drive 0 state 0 1",
        "rsource drive near 50",
        f"tline near 0 far 0 z0=50 td={DELAY:g}",
        "rload far 0 50",
        "efar sign middle far 0 1",
        "enear middle 0 near 0 0",
        f"eout fout 0 one state {VDD:g}",
        f".ic v(c)={LOW + 0.01 * (HIGH - LOW):g}",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
    ]
    level = VDD / 2
    for case in cases:
        predicted = 1 / ideal_frequency(case.current)
        lines += [
            f"alter vin dc = {case.vi:g}",
            f"alter vkick dc = {predicted:g}",
            f"alter @efar[gain] = {int(case.delayed)}",
            f"alter @enear[gain] = {int(not case.delayed)}",
            f"tran {predicted / FIRST_RUN_STEPS:g} {FIRST_RUN_PERIODS * predicted:g} 0 "
            f"{predicted / FIRST_RUN_STEPS:g}",
            f"meas tran edge_three when v(fout)={level:g} rise=3",
            f"meas tran edge_four when v(fout)={level:g} rise=4",
            "let period = edge_four - edge_three",
            f"let stop = {SETTLE + PERIODS + MARGIN:g}*period",
            f"let step = period/{STEPS}",
            "tran $&step $&stop 0 $&step",
            f"wrdata {case.path} v(fout)",
        ]
        if case == formats_after:
            lines += [
                "write formats/binary.raw v(fout) v(c)",
                "set filetype=ascii",
                "write formats/ascii.raw v(fout) v(c)",
                "set filetype=binary",
                "wrdata formats/single.data v(fout) v(c)",
                "unset wr_singlescale",
                "wrdata formats/repeated.data v(fout) v(c)",
                "unset wr_vecnames",
                "wrdata formats/repeated_nameless.data v(fout) v(c)",
                "set wr_singlescale",
                "wrdata formats/single_nameless.data v(fout) v(c)",
                "set wr_vecnames",
            ]
        lines.append("destroy all")
    return "\n".join(lines + [".endc", ".end", ""])


def run(folder: Path, text: str, limit: int = 300) -> str:
    """Run a deck in one thread in its folder, and return what ngspice printed."""
    check_deck(text)
    (folder / "relaxation.cir").write_text(text)
    result = subprocess.run(["ngspice", "-b", "relaxation.cir"], cwd=folder, capture_output=True, text=True,
                            timeout=limit, stdin=subprocess.DEVNULL, env={**os.environ, "OMP_NUM_THREADS": "1"})
    printed = result.stdout + result.stderr
    (folder / "relaxation.out").write_text(printed)
    errors = [line for line in printed.splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed (exit {result.returncode}): {'; '.join(errors[:3])}")
    return printed
