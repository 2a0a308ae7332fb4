"""The corners of the locked specification, as headers for the studies' own ngspice runs."""

import os
import pathlib
import shutil
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "bolanes.limits.toml"
# the header that the last signoff run wrote for a cell's bench, to hold ours to
SIGNOFF_HEADER = ROOT / "build" / "signoff" / "bolanes" / "spec" / "{cell}" / "{corner}" / "header.spice"


class StudyError(Exception):
    """A tool, file or value the study needs is missing or unreadable."""


def limits(path=LIMITS):
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"can't read {path}: {error}") from None


def corners(path=LIMITS):
    """[{name, process, vdd, temp, res, cap, hbt}] of the locked specification."""
    found = []
    for entry in limits(path).get("corner", []):
        if not {"name", "process", "vdd", "temp"} <= set(entry):
            raise StudyError(f"{path}: a corner needs name, process, vdd and temp: {entry}")
        if entry["process"] not in ("tt", "ss", "ff"):
            raise StudyError(f"{path}: corner {entry['name']} has process {entry['process']}, which the studies can't load")
        found.append({"res": "typ", "cap": "typ", "hbt": "typ"} | entry)
    if not found:
        raise StudyError(f"{path} names no corner")
    return found


def header(corner):
    """The models, temperature and vdd of a corner, as signoff writes them for its benches."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise StudyError("PDK_ROOT is not set")
    models = pathlib.Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    sections = [("MOSlv", f"mos_{process}"), ("MOShv", f"mos_{process}"), ("RES", f"res_{corner['res']}"),
                ("CAP", f"cap_{corner['cap']}"), ("HBT", f"hbt_{corner['hbt']}"), ("DIO", f"dio_{process}")]
    lines = [f"* {corner['name']}"]
    lines += [f".lib {models}/corner{part}.lib {section}" for part, section in sections]
    lines += [f".include {models}/sg13g2_bondpad.lib", ".option seed=1 ", f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    for line in lines[1:7]:
        if not pathlib.Path(line.split()[1]).is_file():
            raise StudyError(f"no model file {line.split()[1]}")
    return "\n".join(lines) + "\n"


def checked_header(corner, cell):
    """The header, and whether it equals the one signoff last wrote for the cell's bench (None if none is there)."""
    text = header(corner)
    written = pathlib.Path(str(SIGNOFF_HEADER).format(cell=cell, corner=corner["name"]))
    if not written.is_file():
        return text, None
    if written.read_text() != text:
        raise StudyError(f"the {corner['name']} header differs from the one signoff wrote, {written}")
    return text, True


def spiceinit(folder):
    """Put the kit's .spiceinit in folder and point ngspice at it, as signoff does for its benches."""
    pdk = os.environ.get("PDK_ROOT")
    source = pathlib.Path(pdk or "") / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not pdk or not source.is_file():
        raise StudyError(f"no kit .spiceinit at {source}; set PDK_ROOT")
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(source, folder / ".spiceinit")
    os.environ.update(SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    return folder
