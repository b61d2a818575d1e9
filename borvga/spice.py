import os
import re
import subprocess

from borvga.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAILURE = re.compile(r"^Error|aborted|no such vector|without convergence", re.M | re.I)


def spiceinit(folder, root=ROOT):
    """The kit's start-up file for ngspice in a run folder, with one thread and the project's root."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        path = os.path.join(kit, model + ".osdi")
        if not os.path.exists(path):
            raise MeasureError(f"kit model {path} is missing")
        lines.append(f"osdi {path}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_deck(folder, name, text):
    """Write one deck into the run folder and run ngspice on it; any error in its log fails."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    try:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    except OSError:
        raise MeasureError("ngspice cannot be started") from None
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or FAILURE.search(log):
        raise MeasureError(f"ngspice failed on {name} (see {name}.log)")
    return log


def deck_body(text):
    """A bench deck without its title line and its .end, for a deck that a script puts together."""
    return re.sub(r"^\.end\s*$", "", text.split("\n", 1)[1], flags=re.M | re.I)


def signoff_paths():
    """The run folder, header and netlist that signoff gives a command bench."""
    paths = tuple(os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not all(paths):
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return paths


# NETLISTS

def logical_lines(text):
    """SPICE lines with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_span(lines, subckt):
    """Indices of the .subckt line of a subcircuit and of its .ends."""
    start = next((k for k, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(subckt)}\s", line, re.I)), None)
    if start is None:
        raise MeasureError(f"no subcircuit {subckt} in the netlist")
    end = next((k for k in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[k], re.I)), None)
    if end is None:
        raise MeasureError(f"subcircuit {subckt} has no .ends")
    return start, end
