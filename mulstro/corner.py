"""Corner headers for hand-run decks."""

import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/ngspice/models"


# crossings of the specified ranges, run once outside sign-off
CROSSED = {
    "ss_cold": {"process": "ss", "vdd": 1.14, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs",
                "params": {"vddq": 1.14}},
    "ff_hot_low": {"process": "ff", "vdd": 1.14, "temp": 105, "res": "bcs", "cap": "bcs", "hbt": "bcs",
                   "params": {"vddq": 1.14}},
    "ss_passives_bcs": {"process": "ss", "vdd": 1.14, "temp": 105, "res": "bcs", "cap": "bcs", "hbt": "bcs",
                        "params": {"vddq": 1.14}},
    "ff_passives_wcs": {"process": "ff", "vdd": 1.26, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs",
                        "params": {"vddq": 1.26}},
}


def corners(crossed=False):
    text = (ROOT / "signoff" / "mulstro.limits.toml").read_text()
    found = {corner["name"]: corner for corner in tomllib.loads(text)["corner"]}
    if crossed:
        found.update({name: dict(corner, name=name) for name, corner in CROSSED.items()})
    return found


def header(name):
    corner = corners(crossed=True)[name]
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

    # write one header per locked corner and per crossing
    for name in corners(crossed=True):
        (folder / f"{name}.spice").write_text(f"* corner {name}\n" + header(name))
        print(f"wrote {folder / name}.spice")


if __name__ == "__main__":
    main()
