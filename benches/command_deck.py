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


def nodesets(path):
    """Node voltages of an ASCII raw file of one operating point, as nodesets.

    The PSP models' internal nodes take no nodeset and are left out."""
    text = path.read_text().splitlines()
    variables, values = text.index("Variables:"), text.index("Values:")
    vectors = [line.split() for line in text[variables + 1:values]]
    numbers = " ".join(text[values + 1:]).split()[1:]
    if len(numbers) != len(vectors):
        raise BenchError(f"{path.name}: {len(numbers)} values for {len(vectors)} vectors")
    lines = []
    for (_, name, kind), number in zip(vectors, numbers):
        if kind == "voltage" and "#" not in name:
            node = name[2:-1] if name.startswith("v(") else name
            lines.append(f".nodeset v({node})={number}")
    return lines


def operating_point(title, name, body):
    """Nodesets of BODY's operating point, from an op-only run that writes it as NAME.raw."""
    control = [".control", "set num_threads=1", "op", "set filetype=ascii", f"write {name}.raw", ".endc"]
    folder, log = run_ngspice(title, name, body + "\n".join(control) + "\n")
    check_operating_point(name, log)
    return nodesets(folder / f"{name}.raw")


def seeded(title, name, body, control):
    """Runs BODY with CONTROL from nodesets at BODY's own operating point.

    Every AC or noise analysis solves the operating point again, by gmin stepping from scratch where
    the Newton steps fail at the first iteration. An op-only run of the same circuit first gives
    the nodesets, from which each later solution takes a few Newton steps."""
    start = operating_point(title, f"{name}_seed", body)
    folder, log = run_ngspice(title, name, body + "\n".join(start + control) + "\n")
    check_operating_point(name, log)
    return folder, log


def check_operating_point(name, log):
    """Fails a run whose operating point fell back to a transient one, which can leave a latch or
    the bias start-up anywhere."""
    if re.search(r"Transient op started", log):
        raise BenchError(f"no operating point by gmin or source stepping, see {name}.log")


def cpu_seconds():
    """CPU time of every ngspice run that this process has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
