"""ngspice runs of a bench deck on the netlist and header that signoff gives a command bench."""

import os
import re
import subprocess

# lines of an ngspice log that void its run
SPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                         r"interrupted due to error|Timestep too small|no such command|"
                         r"^Undefined parameter|Unable to open input file", re.M)


class CheckError(RuntimeError):
    """A deck could not be run."""


def signoff_settings():
    """{header, netlist, dir} of a command bench, from the SIGNOFF_* variables that signoff sets."""
    settings = {key: os.environ.get(f"SIGNOFF_{key.upper()}") for key in ("header", "netlist", "dir")}
    missing = [f"SIGNOFF_{key.upper()}" for key, value in settings.items() if not value]
    if missing:
        raise CheckError(f"{', '.join(missing)} not set")
    return settings


def compose(deck, header, netlist, lines=()):
    """The text of a runnable deck: the bench's title, the header and netlist includes, lines, then the bench's body."""
    body = deck.split("\n")
    if not body or not body[0].strip() or body[0].lstrip().startswith("."):
        raise CheckError("the bench deck has no title line")
    return "\n".join([body[0], f'.include "{header}"', f'.include "{netlist}"', *lines, *body[1:], ".end", ""])


def read_deck(path, what):
    try:
        with open(path) as source:
            return source.read()
    except OSError as error:
        raise CheckError(f"cannot read the {what} deck {path}: {error.strerror}") from None


def run(text, place, what):
    """Write text as place/run.sp and run ngspice on it there; return place. Raises CheckError when ngspice fails."""
    os.makedirs(place, exist_ok=True)
    with open(os.path.join(place, "run.sp"), "w") as target:
        target.write(text)
    log_path = os.path.join(place, "run.log")
    try:
        with open(log_path, "w") as log:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)
    except OSError as error:
        raise CheckError(f"cannot start ngspice: {error.strerror}") from None
    with open(log_path, errors="replace") as log:
        content = log.read()
    found = SPICE_ERROR.search(content)
    if found:
        line = content[content.rfind("\n", 0, found.start()) + 1:content.find("\n", found.start())]
        raise CheckError(f"the {what} run failed: {line.strip()}; see {log_path}")
    if done.returncode:
        raise CheckError(f"ngspice exited {done.returncode} on the {what} deck; see {log_path}")
    return place
