"""ngspice in batch mode, with every error or stop that its log shows raised."""

import re
import subprocess
from pathlib import Path

FAILURE = re.compile(r"(?i)^\s*error|simulation\(s\) aborted|timestep too small|singular matrix")


class SimulationError(RuntimeError):
    """ngspice exited non-zero or printed an error line."""


class StepStop(SimulationError):
    """ngspice ended a transient with "timestep too small"."""


def run(folder, name, text):
    """Writes folder/name.sp, runs it there and returns its log, also written to folder/name.log."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if FAILURE.search(line)]
    if done.returncode == 0 and not bad:
        return log
    message = f"ngspice failed in {folder}/{name}.sp: {(bad or ['exit code %d' % done.returncode])[0]}"
    if any("timestep too small" in line.lower() for line in bad):
        raise StepStop(message)
    raise SimulationError(message)
