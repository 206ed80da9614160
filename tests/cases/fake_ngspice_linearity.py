#!/usr/bin/env python3
"""Stands in for ngspice in the linearity tests: writes one level's measures from the vin of run.sp."""
import os
import re
from pathlib import Path

level = float(re.search(r"(?m)^\.param vin=(\S+)", Path("run.sp").read_text())[1])
peak = float(os.environ["FAKE_PEAK_V"])
delay = 3e-9 if abs(level - peak) < 1e-9 else 2e-9
reset = 0.5e-6 + level * 1e-9
names = {"tdis1": 0.94e-6, "tdis2": 6.48e-6, "tsig": reset + 0.5e-6 + level * 5.12e-6, "trst": reset,
         "tcross": 3e-6, "tdecide": 3e-6 + delay}
Path("linearity_level.txt").write_text("".join(f"{name} = {value:.10e}\n" for name, value in names.items()))
