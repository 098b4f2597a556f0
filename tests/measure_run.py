"""Running a measurement script as signoff does"""

import os
import subprocess
import sys


def run_script(script, *arguments, folder=None):
    """Exit code, the figures printed as 'name = number', and the whole log."""
    environment = dict(os.environ)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run([sys.executable, str(script), *map(str, arguments)], capture_output=True, text=True,
                          env=environment)
    log = done.stdout + done.stderr
    print(log)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name.strip()] = float(value)
    return done.returncode, figures, log
