"""xschem netlists with their top .subckt restored, for decks run by hand or by the lane bench."""

import re
import sys
from pathlib import Path


def restore(text):
    """xschem comments out its top cell's .subckt and .ends lines; put them back and drop .end."""
    text = re.sub(r"(?m)^\*\*\.subckt ", ".subckt ", text)
    text = re.sub(r"(?m)^(\.subckt [^\n]*\n)((?:\*\+[^\n]*\n)*)",
                  lambda match: match[1] + match[2].replace("*+", "+"), text)
    text = re.sub(r"(?m)^\*\*\.ends\b", ".ends", text)
    return re.sub(r"(?m)^\.end\s*$", "", text)


def spaced_ports(text):
    """xschem joins the bits of a bus port with commas, which ngspice reads as one node."""
    return re.sub(r"(?m)^(\*\*\.subckt [^\n]*|\*\+[^\n]*)$", lambda match: match[1].replace(",", " "), text)


def main():
    # mend the port lines of a fresh netlist in place
    if sys.argv[1] == "--ports":
        path = Path(sys.argv[2])
        path.write_text(spaced_ports(path.read_text()))
        return

    # wrap every netlist named on the command line into the output folder
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for name in sys.argv[2:]:
        source = Path(name)
        (out / source.name).write_text(restore(source.read_text()))
        print(f"wrapped {source.name}")


if __name__ == "__main__":
    main()
