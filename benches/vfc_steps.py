import argparse
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# Import the measurement code of this checkout first, since the installed arrangelib may be another clone's.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from arrangelib.measure import MeasureError, mid_supply, read_waveform, rising_edges, run_folder  # noqa: E402
# the post scripts name the steps that they read, so the bench command runs exactly those
from startup_post import chosen_steps as startup_steps  # noqa: E402
from transfer_post import chosen_steps as transfer_steps  # noqa: E402

SETTLED = ROOT / "benches" / "settled_step.sp"
POWERUP = ROOT / "benches" / "powerup_step.sp"
SUPPLY_MV = 1800
# deck parameters that choose a bench's steps and that no step reads
SWITCHES = ("outer_steps", "lowest_step")
RAMP = 1e-6
STEADY_ROW = 2e-6
LEAST_POWER_UP = 5e-6
POST = {"transfer": "transfer_post.py", "supply": "supply_post.py", "startup": "startup_post.py"}


class StepError(Exception):
    pass


def replace_line(text: str, pattern: str, replacement: str, what: str) -> str:
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise StepError(f"the template holds {what} {len(found)} times, not once")
    return re.sub(pattern, lambda _: replacement, text, flags=re.MULTILINE)


def compose(template: str, header: str, netlist: str, parameters: dict[str, str]) -> str:
    """A step's deck: the template with the corner's models and the cells in place of its own, and each
    named parameter set. The switches that choose a bench's steps are left out, since no step reads them."""
    header = "\n".join(line for line in header.splitlines()
                       if not re.match(rf"\.param\s+({'|'.join(SWITCHES)})\s*=", line, re.IGNORECASE))
    text = replace_line(template, r"^\.param vdd=1\.8$", "", "the supply parameter")
    text = replace_line(text, r"^\.lib \S*combined/sky130\.lib\.spice tt$", header, "the kit's library")
    text = replace_line(text, r"^\.include build/spice/vfc\.spice$", netlist, "the vfc netlist")
    for name, value in parameters.items():
        text = replace_line(text, rf"^\.param {name} = \S+$", f".param {name} = {value}", f"the parameter {name}")
    return text


def key(text: str) -> str:
    """The step's name in the run's store: a hash of its deck without comment lines, since signoff heads
    each bench's netlist with a comment that names the bench."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()[:20]


def store(folder: Path) -> Path:
    """Where the steps of one sign-off run are kept: beside its spec folder, which every run empties."""
    if folder.parent.parent.name != "spec":
        raise StepError(f"tool: the run folder {folder} does not lie two levels under a spec folder, so the "
                        f"steps of this sign-off run have no common store")
    return folder.parent.parent.parent / "steps"


def check_log(text: str, expected: str, folder: Path) -> None:
    """ngspice goes on past an error in a control script, so a step is judged by its log as well."""
    errors = re.findall(r"^.*\berror\b.*$", text, re.MULTILINE | re.IGNORECASE)
    if errors:
        raise StepError(f"ngspice reported {errors[0].strip()!r} in {folder}")
    if not re.search(rf"^{re.escape(expected)}", text, re.MULTILINE):
        raise StepError(f"the step in {folder} never reports {expected!r}")


def run_ngspice(folder: Path) -> None:
    """One ngspice run of the folder's run.sp, its log in run.log and its CPU seconds in cpu_seconds."""
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    code = process.returncode = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise StepError(f"ngspice failed (exit {code}) in {folder}")
    (folder / "cpu_seconds").write_text(f"{usage.ru_utime + usage.ru_stime:.2f}\n")


def run_step(steps: Path, text: str, expected: str) -> Path:
    """The folder of the step whose deck is text, simulated here or by another bench command of the same
    sign-off run, which holds the step's lock while it runs. A step that failed there fails here."""
    folder = steps / key(text)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (folder / "failed").is_file():
            raise StepError(f"the step in {folder} failed in another bench: {(folder / 'failed').read_text().strip()}")
        if not (folder / "done").is_file():
            (folder / "run.sp").write_text(text)
            try:
                run_ngspice(folder)
                check_log((folder / "run.log").read_text(), expected, folder)
                if not (folder / "step.data").is_file():
                    raise StepError(f"the step in {folder} wrote no step.data")
            except (StepError, OSError) as error:
                (folder / "failed").write_text(f"{error}\n")
                raise StepError(str(error)) from None
            (folder / "done").write_text("")
    return folder


def step_bound(folder: Path) -> float:
    found = re.findall(r"^step bound (\S+) s$", (folder / "run.log").read_text(), re.MULTILINE)
    if len(found) != 1:
        raise StepError(f"the step in {folder} reports its step bound {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise StepError(f"the step in {folder} reports a step bound of {found[0]!r}") from None


def power_up_length(reference: Path, level: float) -> float:
    """The row's 2 us after the ramp and the six periods that the reference counts, and at least 5 us."""
    wave = read_waveform(reference / "step.data", "v(fout)")
    edges = rising_edges(wave.time, wave.value, level)
    if len(edges) < 9:
        raise StepError(f"the reference run in {reference} holds {len(edges)} rising edges, not 9")
    return max(LEAST_POWER_UP, RAMP + STEADY_ROW + float(edges[8] - edges[2]))


def settled(steps: Path, template: str, header: str, netlist: str, step_mv: int) -> Path:
    text = compose(template, header, netlist, {"vi": f"{step_mv / 1000:g}"})
    return run_step(steps, text, f"step at VI {step_mv / 1000:g} V: ")


def bench(name: str, folder: Path, header: str, netlist: str) -> list[tuple[Path, str]]:
    """Each waveform that the bench's post script reads, as the step's file and the name it reads."""
    steps = store(folder)
    template = SETTLED.read_text()
    if name == "transfer":
        return [(settled(steps, template, header, netlist, step) / "step.data", f"transfer_vi{step:04d}.data")
                for step in transfer_steps()]
    if name == "supply":
        return [(settled(steps, template, header, netlist, SUPPLY_MV) / "step.data", "supply.data")]
    files = []
    level = mid_supply()
    for step in startup_steps():
        reference = settled(steps, template, header, netlist, step)
        text = compose(POWERUP.read_text(), header, netlist,
                       {"vi": f"{step / 1000:g}", "length": f"{power_up_length(reference, level):.6g}",
                        "bound": f"{step_bound(reference):.6g}"})
        powerup = run_step(steps, text, f"power-up at VI {step / 1000:g} V")
        files += [(reference / "step.data", f"startup_vi{step:04d}_reference.data"),
                  (powerup / "step.data", f"startup_vi{step:04d}_powerup.data")]
    return files


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="vfc_steps", description="a VFC bench's steps, shared within a sign-off run")
    parser.add_argument("bench", choices=sorted(POST))
    args = parser.parse_args(argv)
    try:
        folder = run_folder()
        inputs = {}
        for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            path = os.environ.get(variable)
            if not path or not Path(path).is_file():
                raise StepError(f"{variable} names no file" + (f": {path}" if path else ""))
            inputs[variable] = Path(path).read_text()
        for source, name in bench(args.bench, folder, inputs["SIGNOFF_HEADER"], inputs["SIGNOFF_NETLIST"]):
            shutil.copyfile(source, folder / name)
            for line in re.findall(r"^(?:step at|power-up at) VI .*$", (source.parent / "run.log").read_text(),
                                   re.MULTILINE):
                print(line)
    except (StepError, MeasureError, OSError) as error:
        print(f"vfc_steps: error: {error}", file=sys.stderr)
        return 1
    sys.stdout.flush()
    post = subprocess.run([sys.executable, str(ROOT / "benches" / POST[args.bench])], stdin=subprocess.DEVNULL)
    return post.returncode


if __name__ == "__main__":
    sys.exit(main())
