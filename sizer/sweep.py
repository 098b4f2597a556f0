"""ngspice device sweeps and a strict reader of their output tables."""

import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np


class SweepError(Exception):
    """A sweep output is missing, short or garbled."""


def read_table(path, expected_columns, expected_rows):
    """Read a wrdata table with a header of vector names; fail on anything unexpected."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: sweep output is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SweepError(f"{path}: sweep output is empty")
    header = lines[0].split()
    if header[1:] != list(expected_columns):
        raise SweepError(f"{path}: header does not name the expected vectors")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SweepError(f"{path}:{number}: expected {len(header)} numbers, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise SweepError(f"{path}:{number}: not a number ({error})") from None
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) != expected_rows:
        raise SweepError(f"{path}: expected {expected_rows} sweep points, found {len(rows)}")
    table = np.array(rows)
    return table[:, 0], {name: table[:, k + 1] for k, name in enumerate(expected_columns)}


def spice_environment():
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment["PDK"] = "ihp-sg13g2"
    return environment


def run_deck(deck, folder, name):
    """Write a deck into folder and run ngspice on it in batch mode."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = spice_environment()
    init = Path(environment["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not init.is_file():
        raise SweepError(f"{init}: the kit's ngspice start-up file is missing")
    shutil.copyfile(init, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SweepError(f"{folder / name}.sp: ngspice exited with {result.returncode}, see {name}.log")
