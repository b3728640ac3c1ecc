"""Corner headers for hand-run decks."""

import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/ngspice/models"


def corners():
    text = (ROOT / "signoff" / "mulstro.limits.toml").read_text()
    return {corner["name"]: corner for corner in tomllib.loads(text)["corner"]}


def header(name):
    corner = corners()[name]
    process = corner["process"]
    passive = {key: corner.get(key, "typ") for key in ("res", "cap", "hbt")}
    diode = process if process in ("ss", "ff") else "tt"
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{passive['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{passive['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{passive['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_{diode}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)

    # write one header per locked corner
    for name in corners():
        (folder / f"{name}.spice").write_text(f"* corner {name}\n" + header(name))
        print(f"wrote {folder / name}.spice")


if __name__ == "__main__":
    main()
