import os
import re
import subprocess
import sys

import numpy as np

from conftest import ROOT


def wrdata(time, vectors) -> str:
    """Text as ngspice's wrdata writes it with wr_vecnames and wr_singlescale set, a name longer than its
    column of 15 characters followed by one space."""
    lines = [" " + "".join(f"{name:<15s} " for name in ["time", *vectors])]
    table = np.column_stack([time, *vectors.values()])
    lines += ["".join(f"{number: .8e} " for number in row) for row in table]
    return "\n".join(lines) + "\n"


def post(script, folder, vdd, **environment):
    """Run a bench's post script as signoff does, from the project's root."""
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": f"{vdd:g}"}
    env |= environment
    for key in [key for key, value in env.items() if value is None]:
        del env[key]
    return subprocess.run([sys.executable, f"benches/{script}"], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=120, stdin=subprocess.DEVNULL)


def figures(result, names):
    """The figures that signoff reads from a post script's output, which must be exactly these."""
    assert result.returncode == 0, result.stderr
    found = re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", result.stdout, re.MULTILINE)
    assert [name for name, _ in found] == list(names)
    assert sum("=" in line for line in result.stdout.splitlines()) == len(names)
    return {name: float(value) for name, value in found}


def refused(result, message):
    assert result.returncode == 1
    assert not re.search(r"^\w+ = ", result.stdout, re.MULTILINE)
    assert re.search(message, result.stderr), result.stderr
