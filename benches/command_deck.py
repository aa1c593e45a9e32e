"""Runs one ngspice deck of a command bench at the corner that signoff has set up."""
import os
import re
import resource
import subprocess
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


class BenchError(Exception):
    pass


def run_ngspice(title, name, body, includes=(), timeout=None, root=None):
    """Writes NAME.sp in $SIGNOFF_DIR around the corner's header and netlist, runs it, and returns
    the folder and the log. Any ngspice error or a timestep too small fails the bench."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    init = ["set num_threads=1", "set ng_nomodcheck"]
    if root is not None:
        init.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    init += [f"osdi {path}" for path in sorted((PDK / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    deck = folder / f"{name}.sp"
    header = [f"* {title}, {name}", f".include {os.environ['SIGNOFF_HEADER']}",
              f".include {os.environ['SIGNOFF_NETLIST']}"] + [f".include {path}" for path in includes]
    deck.write_text("\n".join(header) + "\n" + body + ".end\n")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"ngspice ran past {timeout} s on {deck}") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error|fatal|too small", log, re.M | re.I):
        raise BenchError(f"ngspice failed on {deck}, see {name}.log")
    return folder, log


def cpu_seconds():
    """CPU time of every ngspice run that this process has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
