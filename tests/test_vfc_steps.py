import os
import subprocess
import sys
import threading

import numpy as np
import pytest

from conftest import ROOT
from post_scripts import wrdata

sys.path.insert(0, str(ROOT / "benches"))
from vfc_steps import (POWERUP, SETTLED, StepError, compose, key, power_up_length, run_step, step_bound,  # noqa: E402
                       store)

HEADER = "* tt outer_steps=1\n.include /kit/models.spice\n.temp 27\n.param vdd=1.8\n.param outer_steps=1\n"
NETLIST = "* The cells of bench transfer\n.subckt vfc vdd vss vin fout\n.ends vfc\n"

# A stand-in for ngspice: it counts its runs in the file that COUNTER names, writes a square wave of
# 2.5 MHz as step.data and the lines that a settled step logs, and fails where the deck asks it to.
FAKE_NGSPICE = f"""#!{sys.executable}
import os, sys
from pathlib import Path
counter = Path(os.environ["COUNTER"])
counter.write_text(counter.read_text() + "run\\n" if counter.exists() else "run\\n")
deck = Path("run.sp").read_text()
if "exit with an error" in deck:
    sys.exit(1)
rows = [f"{{index * 1e-9:.8e}} {{0.0 if (index * 1e-9 * 2.5e6) % 1 < 0.5 else 1.8:.8e}}" for index in range(5001)]
Path("step.data").write_text(" time            v(fout)         \\n" + "\\n".join(rows) + "\\n")
print("Error: planted" if "log an error" in deck else "step at VI 1.2 V: 2.5 MHz by the deck's count")
print("step bound 4e-10 s")
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(FAKE_NGSPICE)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("COUNTER", str(tmp_path / "counter"))
    return tmp_path / "counter"


def runs(counter):
    return len(counter.read_text().splitlines()) if counter.exists() else 0


def test_a_step_deck_takes_the_corner_and_the_cells_in_place_of_its_own():
    text = compose(SETTLED.read_text(), HEADER, NETLIST, {"vi": "1.2"})
    assert text.startswith("the VFC from the preset's settled state at one VI\n* tt outer_steps=1\n")
    assert ".include /kit/models.spice" in text and ".subckt vfc vdd vss vin fout" in text
    assert ".lib " not in text and "build/spice" not in text
    assert text.count(".param vdd=") == 1 and ".param vi = 1.2\n" in text
    # the switch that chose the bench's steps is left out, so the step is the same for every bench
    assert ".param outer_steps" not in text


def test_the_power_up_deck_takes_its_length_and_bound():
    text = compose(POWERUP.read_text(), HEADER, NETLIST, {"vi": "0.6", "length": "6.5e-06", "bound": "8.7e-10"})
    assert ".param length = 6.5e-06\n" in text and ".param bound = 8.7e-10\n" in text
    assert "tran 1n $&length 0 $&bound uic" in text


@pytest.mark.parametrize("line", [".param vdd=1.8", ".include build/spice/vfc.spice", ".param vi = 0.6"])
def test_a_template_without_a_line_to_replace_fails(line):
    template = SETTLED.read_text().replace(line + "\n", "")
    with pytest.raises(StepError, match="times, not once"):
        compose(template, HEADER, NETLIST, {"vi": "1.2"})


def test_the_key_leaves_comments_out_and_nothing_else():
    text = compose(SETTLED.read_text(), HEADER, NETLIST, {"vi": "1.2"})
    other_bench = text.replace("* The cells of bench transfer", "* The cells of bench supply")
    assert key(other_bench) == key(text)
    assert key(text.replace(".param vi = 1.2", ".param vi = 1.4")) != key(text)
    assert key(text.replace(".temp 27", ".temp 125")) != key(text)


def test_the_store_lies_beside_the_spec_folder(tmp_path):
    assert store(tmp_path / "vfc" / "spec" / "transfer" / "tt") == tmp_path / "vfc" / "steps"
    with pytest.raises(StepError, match="^tool: the run folder .* does not lie two levels under a spec folder"):
        store(tmp_path / "vfc" / "transfer" / "tt")


def test_two_benches_asking_for_one_step_run_it_once(tmp_path, fake_ngspice):
    steps = tmp_path / "steps"
    text = "a settled step\n* bench transfer\n.end\n"
    folders = []
    threads = [threading.Thread(target=lambda deck: folders.append(run_step(steps, deck, "step at VI 1.2 V")),
                                args=(deck,)) for deck in (text, text.replace("transfer", "supply"))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert runs(fake_ngspice) == 1
    assert len(folders) == 2 and folders[0] == folders[1]
    assert (folders[0] / "done").is_file() and (folders[0] / "step.data").is_file()
    assert float((folders[0] / "cpu_seconds").read_text()) >= 0


def test_two_different_steps_run_twice(tmp_path, fake_ngspice):
    steps = tmp_path / "steps"
    run_step(steps, "one step\n.end\n", "step at VI 1.2 V")
    run_step(steps, "another step\n.end\n", "step at VI 1.2 V")
    assert runs(fake_ngspice) == 2


@pytest.mark.parametrize("deck, message", [
    ("exit with an error\n", r"ngspice failed \(exit 1\)"),
    ("log an error\n", "ngspice reported 'Error: planted'"),
], ids=["exit status", "error in the log"])
def test_a_failed_step_fails_every_bench_that_asks_for_it(tmp_path, fake_ngspice, deck, message):
    steps = tmp_path / "steps"
    with pytest.raises(StepError, match=message):
        run_step(steps, deck, "step at VI 1.2 V")
    with pytest.raises(StepError, match="failed in another bench: .*" + message):
        run_step(steps, deck, "step at VI 1.2 V")
    assert runs(fake_ngspice) == 1


def test_a_step_that_never_reports_its_input_fails(tmp_path, fake_ngspice):
    with pytest.raises(StepError, match="never reports 'step at VI 0.6 V: '"):
        run_step(tmp_path / "steps", "a step\n", "step at VI 0.6 V: ")


def test_a_step_whose_owner_died_is_run_again(tmp_path, fake_ngspice):
    # an owner that dies leaves neither mark, and its lock goes with it
    steps = tmp_path / "steps"
    text = "a step\n.end\n"
    (steps / key(text)).mkdir(parents=True)
    (steps / key(text) / "run.sp").write_text(text)
    folder = run_step(steps, text, "step at VI 1.2 V")
    assert runs(fake_ngspice) == 1 and (folder / "done").is_file()


def test_the_reference_gives_the_power_up_its_length_and_bound(tmp_path, fake_ngspice):
    folder = run_step(tmp_path / "steps", "a reference\n", "step at VI 1.2 V")
    assert step_bound(folder) == 4e-10
    # six periods of 0.4 us after 1 us of ramp and the row's 2 us: 5.4 us, over the least 5 us
    assert power_up_length(folder, 0.9) == pytest.approx(5.4e-6, rel=1e-3)


def test_a_short_reference_fails(tmp_path):
    folder = tmp_path / "reference"
    folder.mkdir()
    time = np.linspace(0, 3e-6, 3001)
    (folder / "step.data").write_text(wrdata(time, {"v(fout)": np.where((time * 2.5e6) % 1 < 0.5, 0.0, 1.8)}))
    with pytest.raises(StepError, match="holds 8 rising edges, not 9"):
        power_up_length(folder, 0.9)


@pytest.mark.parametrize("log, message", [("", "reports its step bound 0 times"),
                                          ("step bound fast s\n", "a step bound of 'fast'")])
def test_a_missing_or_garbled_step_bound_fails(tmp_path, log, message):
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(StepError, match=message):
        step_bound(tmp_path)


@pytest.mark.parametrize("environment, message", [
    ({"SIGNOFF_HEADER": None}, "SIGNOFF_HEADER names no file"),
    ({"SIGNOFF_NETLIST": "/nowhere/cells.spice"}, "SIGNOFF_NETLIST names no file: /nowhere/cells.spice"),
    ({"SIGNOFF_DIR": None}, "SIGNOFF_DIR is not set"),
], ids=["no header", "missing netlist", "no folder"])
def test_a_bench_command_without_its_inputs_fails(tmp_path, environment, message):
    folder = tmp_path / "vfc" / "spec" / "transfer" / "tt"
    folder.mkdir(parents=True)
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(NETLIST)
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    for name, value in environment.items():
        env.pop(name, None) if value is None else env.__setitem__(name, value)
    result = subprocess.run([sys.executable, "benches/vfc_steps.py", "transfer"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)
    assert result.returncode == 1
    assert message in result.stderr and "=" not in result.stdout
