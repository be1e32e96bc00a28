from __future__ import annotations

import math
import os
from pathlib import Path

from .waveform import MeasureError


def mid_supply() -> float:
    """Half of SIGNOFF_VDD, the level at which the post scripts count edges, in volts."""
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set, so there is no mid-supply level to count edges at")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD = {text!r} is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"SIGNOFF_VDD = {text!r} is not a supply voltage")
    return vdd / 2


def run_folder() -> Path:
    """SIGNOFF_DIR, the folder into which the bench's deck wrote its waveforms."""
    text = os.environ.get("SIGNOFF_DIR")
    if not text:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run folder to read")
    folder = Path(text)
    if not folder.is_dir():
        raise MeasureError(f"the run folder {folder} does not exist")
    return folder


def switch(name: str) -> bool:
    """A 0 or 1 deck parameter that signoff passes to a post script as SIGNOFF_<NAME>, off when unset."""
    key = f"SIGNOFF_{name.upper()}"
    text = os.environ.get(key)
    if text is None:
        return False
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{key} = {text!r} is not a number") from None
    if value not in (0.0, 1.0):
        raise MeasureError(f"{key} = {text!r} is neither 0 nor 1")
    return value == 1.0
