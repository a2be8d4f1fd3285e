# ----------------------------------------------------------------------------
# signoff_corner.py  corner settings of a command bench
# ----------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path


class BenchError(RuntimeError):
    pass


def corner():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VCC")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "name": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vcc": float(os.environ["SIGNOFF_VCC"]),
    }


# A line of ngspice's output that voids its run
NGSPICE_FAILURE = re.compile(r"\berror\b|simulation interrupted|timestep too small|aborted", re.I)


def run_ngspice(folder, deck, name):
    """Run deck in folder in batch mode, keep its output in NAME.log and return it; any error voids the run."""
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines() if NGSPICE_FAILURE.search(line)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed: {(errors or ['exit %d' % result.returncode])[0]}")
    return output
