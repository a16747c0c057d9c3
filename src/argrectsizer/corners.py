"""Corner headers"""

import math
import os
import re
import tomllib
from dataclasses import dataclass, replace
from importlib.resources import files
from pathlib import Path

# The package carries a copy of rect900's limits, so that every command finds its corners from any folder
LIMITS = Path(str(files("argrectsizer") / "data" / "rect900.limits.toml"))
KIT = "sky130A"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("high", "low")
# The kit's device pages give voltage ranges but no temperature range for the model cards, so runs are held to
# the industrial junction range, which holds every characterised corner of the kit's cell libraries (-40 to 100 C)
TEMP_RANGE_C = (-40.0, 125.0)
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")


class CornerError(ValueError):
    """A corner or kit file that can't be used, named by its field or path."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"

    def __str__(self):
        others = [f"{part} {getattr(self, part)}" for part in ("res", "cap") if getattr(self, part) != "typical"]
        return ", ".join([self.process, f"{self.vdd:g} V", f"{self.temp:g} C", *others])


def _number(entry, field, where):
    if field not in entry:
        raise CornerError(f"{where}: {field} missing")
    value = entry[field]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CornerError(f"{where}: {field} = {value!r} is not a number")
    return float(value)


def _corner(entry, index):
    if not isinstance(entry, dict):
        raise CornerError(f"corner {index + 1}: expected a table")
    name = entry.get("name")
    if not isinstance(name, str) or not re.fullmatch(r"\w[\w.+-]*", name):
        raise CornerError(f"corner {index + 1}: name {'missing' if name is None else f'= {name!r} is not a corner name'}")
    where = f"corner {name}"

    # check the process and the numbers
    if "process" not in entry:
        raise CornerError(f"{where}: process missing")
    if entry["process"] not in PROCESSES:
        raise CornerError(f"{where}: process = {entry['process']!r} is not one of {', '.join(PROCESSES)}")
    vdd = _number(entry, "vdd", where)
    temp = _number(entry, "temp", where)

    # check the passive corners
    passives = {}
    for part in ("res", "cap"):
        value = entry.get(part, "typical")
        if value != "typical" and value not in PASSIVES:
            raise CornerError(f"{where}: {part} = {value!r} is not one of {', '.join(PASSIVES)}")
        passives[part] = value
    if (passives["res"] == "typical") != (passives["cap"] == "typical"):
        missing = "cap" if passives["cap"] == "typical" else "res"
        raise CornerError(f"{where}: {missing} missing, the kit moves res and cap together")
    return Corner(name, entry["process"], vdd, temp, passives["res"], passives["cap"])


def _read(path):
    try:
        with path.open("rb") as file:
            return tomllib.load(file)
    except FileNotFoundError:
        raise CornerError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"{path}: {str(error).splitlines()[0]}") from None


def load(path=LIMITS):
    path = Path(path)
    table = _read(path)
    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{path}: corner missing, expected [[corner]] tables")
    found = {}
    for index, entry in enumerate(entries):
        corner = _corner(entry, index)
        if corner.name in found:
            raise CornerError(f"corner {corner.name}: name given twice in {path}")
        found[corner.name] = corner
    return found


def row_temperatures(row, path=LIMITS):
    """Temperatures that a row of the limits file names in its at table."""
    path = Path(path)
    rows = [entry for entry in _read(path).get("spec", []) if isinstance(entry, dict) and entry.get("name") == row]
    if not rows:
        raise CornerError(f"{path}: no row {row}")
    temps = rows[0].get("at", {}).get("temp") if isinstance(rows[0].get("at"), dict) else None
    if not isinstance(temps, list) or not temps:
        raise CornerError(f"{path}: row {row} names no temperatures in at")
    for temp in temps:
        if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
            raise CornerError(f"{path}: row {row}: temp = {temp!r} is not a number")
    return [float(temp) for temp in temps]


def corner(name, temp=None, path=LIMITS):
    found = load(path)
    if name not in found:
        raise CornerError(f"corner {name}: not in {path} (known: {', '.join(found)})")
    if temp is None:
        return found[name]
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
        raise CornerError(f"corner {name}: temp = {temp!r} is not a number")
    return replace(found[name], temp=float(temp))


def pdk_root():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def _section(path, name):
    try:
        text = path.read_text()
    except OSError:
        raise CornerError(f"{path}: missing") from None
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise CornerError(f"{path}: no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def models(corner):
    library = pdk_root() / KIT / "libs.tech" / "combined" / "sky130.lib.spice"
    text = "\n".join(_section(library, corner.process))

    # Swap the passive corner in by name, because the kit pairs its passive corners with typical transistors only
    if corner.res != "typical":
        if "res_nom" not in text:
            raise CornerError(f"{library}: section {corner.process} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
        text = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
    lines = text.split("\n")

    # check every file the header loads
    for line in lines:
        if line.startswith(".include ") and not Path(line.split(None, 1)[1]).is_file():
            raise CornerError(f"{line.split(None, 1)[1]}: missing from the kit")
    return lines


# kit cards outside the combined library that every run loads, as signoff's [spice] include does
EXTRA_MODELS = ("libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor.model.spice",)


def extra_models():
    lines = []
    for name in EXTRA_MODELS:
        path = pdk_root() / KIT / name
        if not path.is_file():
            raise CornerError(f"{path}: missing from the kit")
        lines.append(f'.include "{path}"')
    return lines


def header(corner, title="run"):
    lines = [f"* {title} at {corner}", *models(corner)]
    lines += [".option seed=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", *extra_models()]
    return "\n".join(lines) + "\n"
