# ------------------------------------------------------------------------------
# kit.py  twin netlists, cell sizes and Liberty headers of the kit
# ------------------------------------------------------------------------------
import json
import os
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from katrace import KatraceError

LIBRARY = "sky130_fd_sc_hd"

UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "capacitive_load_unit")
THRESHOLDS = tuple(f"{kind}_pct_{edge}" for kind in ("input_threshold", "output_threshold",
                                                     "slew_lower_threshold", "slew_upper_threshold")
                   for edge in ("rise", "fall"))
NEEDED = UNITS + THRESHOLDS + ("slew_derate_from_library",)

# Raised whenever read_header stores more, so that older caches are read again
FACTS_VERSION = 3

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise KatraceError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


@dataclass(frozen=True)
class Device:
    name:  str
    nodes: tuple
    model: str
    w:     float
    l:     float


class Kit:
    """One process kit under PDK_ROOT, such as sky130A."""

    def __init__(self, name=None, root=None):
        self.root = Path(root or os.environ.get("PDK_ROOT", "/opt/pdk"))
        self.name = name or os.environ.get("PDK", "sky130A")
        self.path = self.root / self.name
        self.cells = self.path / "libs.ref" / LIBRARY
        if not (self.cells / "spice" / f"{LIBRARY}.spice").is_file():
            raise KatraceError(f"kit {self.name} has no {LIBRARY} SPICE under {self.root}")
        self._subckts = None

    # twin netlists
    def twin(self, cell):
        if self._subckts is None:
            self._subckts = read_subckts((self.cells / "spice" / f"{LIBRARY}.spice").read_text())
        if cell not in self._subckts:
            raise KatraceError(f"the kit has no twin named {cell}")
        return self._subckts[cell]

    # cell size
    def size(self, cell):
        text = (self.cells / "lef" / f"{LIBRARY}.lef").read_text()
        match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
        size = match and re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match[1], re.M)
        if not size:
            raise KatraceError(f"the kit's LEF has no SIZE for {cell}")
        return float(size[1]), float(size[2])

    # device models
    def models(self, process):
        """The lines that load the section's FET models, with absolute paths."""
        folder = self.path / "libs.tech" / "combined"
        text = (folder / "sky130.lib.spice").read_text()
        section = re.search(rf"^\.lib {re.escape(process)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
        if not section:
            raise KatraceError(f"the kit's combined models have no section {process}")
        # Keep the continuous models and their parameters only. The section's legacy discrete
        # models (RF, vpp capacitors, SONOS, SRAM) serve no cell here and take 7 s of a 7.5 s load.
        lines = []
        for line in section[1].splitlines():
            words = line.split()
            if line.startswith(".param"):
                lines.append(line)
            elif line.startswith(".include") and words[1].strip("\"'").startswith("continuous/"):
                lines.append(f'.include "{folder / words[1].strip(chr(34) + chr(39))}"')
        if not any("models_fet" in line for line in lines):
            raise KatraceError(f"section {process} of the kit's combined models loads no FET models")
        return lines + self.special_models(process)

    def special_models(self, process):
        """The lines that load the corner's special FET models (special_nfet_01v8 of the flop's
        pass gates), which the section reaches only through its legacy corner file."""
        corner = self.path / "libs.tech" / "combined" / "corners" / f"{process}.spice"
        if not corner.is_file():
            raise KatraceError(f"the kit's combined models have no corner file {corner.name}")
        lines = []
        for line in corner.read_text().splitlines():
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include":
                path = (corner.parent / words[1].strip("\"'")).resolve()
                if path.name.startswith("sky130_fd_pr__special_"):
                    if not path.is_file():
                        raise KatraceError(f"{corner.name} includes {path}, which is missing")
                    lines.append(f'.include "{path}"')
        if not any("special_nfet_01v8__" in line for line in lines):
            raise KatraceError(f"corner file {corner.name} of the kit loads no special_nfet_01v8 models")
        return lines

    # Liberty header and twin indexes
    def liberty(self, library):
        path = self.cells / "lib" / f"{library}.lib"
        if not path.is_file():
            raise KatraceError(f"the kit has no Liberty {library}")
        return path

    def facts(self, library, cells, cache=None):
        """Units, thresholds and the twins' index of one kit Liberty file, cached as JSON."""
        path = self.liberty(library)
        stamp = [str(path), path.stat().st_size, int(path.stat().st_mtime), sorted(cells), FACTS_VERSION]
        if cache and Path(cache).is_file():
            kept = json.loads(Path(cache).read_text())
            if kept.get("stamp") == stamp:
                return kept
        found = {"stamp": stamp, **read_header(path.read_text(), cells)}
        if cache:
            Path(cache).parent.mkdir(parents=True, exist_ok=True)
            Path(cache).write_text(json.dumps(found, indent=1))
        return found


def read_subckts(text):
    text = re.sub(r"\n\+", " ", text)
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            name, ports, devices = words[1], tuple(words[2:]), []
        elif key == ".ends" and name:
            found[name] = {"ports": ports, "devices": devices}
            name = None
        elif name and key[0] in "xm":
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            plain = [word for word in words if "=" not in word]
            if len(plain) != 6 or "w" not in values or "l" not in values:
                continue
            devices.append(Device(plain[0], tuple(plain[1:5]), plain[5],
                                  spice_number(values["w"]), spice_number(values["l"])))
    return found


def cell_block(text, cell):
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise KatraceError(f"the kit's Liberty has no cell {cell}")
    depth = 0
    for at in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        if depth == 0:
            return text[start:at + 1]
    raise KatraceError(f"cell {cell} of the kit's Liberty is not closed")


def unquote(value):
    return str(value).strip().strip('"')


def read_header(text, cells):
    """Header facts and each twin's delay index, from a kit Liberty text."""
    head = re.search(r"^\s*cell\s*\(", text, re.M)
    if not head:
        raise KatraceError("the kit's Liberty has no cell")
    small = text[:head.start()] + "\n".join(cell_block(text, cell) for cell in cells) + "\n}\n"
    library = parse_liberty(small)
    facts = {"library": unquote(library.args[0])}
    for key in NEEDED:
        if key == "capacitive_load_unit":
            value = library.get(key)
            if value is None:
                raise KatraceError(f"the kit's Liberty header lacks {key}")
            facts[key] = [float(value[0]), unquote(value[1])]
            continue
        value = library.get(key)
        if value is None:
            raise KatraceError(f"the kit's Liberty header lacks {key}")
        facts[key] = unquote(value) if key.endswith("_unit") else float(value)
    facts["index"], facts["power"], facts["constraint"] = {}, {}, {}
    for group in library.get_groups("cell"):
        name = unquote(group.args[0])
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for table in timing.get_groups("cell_rise") + timing.get_groups("cell_fall"):
                    facts["index"].setdefault(name, {
                        "slew": [float(v) for v in table.get_array("index_1")[0]],
                        "load": [float(v) for v in table.get_array("index_2")[0]]})
                # The kit's constraint template reads related_pin_transition, then constrained_pin_transition.
                if unquote(timing.get("timing_type") or "") in ("setup_rising", "hold_rising"):
                    for table in timing.get_groups("rise_constraint") + timing.get_groups("fall_constraint"):
                        facts["constraint"].setdefault(name, {
                            "related": [float(v) for v in table.get_array("index_1")[0]],
                            "constrained": [float(v) for v in table.get_array("index_2")[0]]})
        if name not in facts["index"]:
            raise KatraceError(f"twin {name} has no delay table to take its index from")
        facts["power"][name] = power_groups(group)
    return facts


def lookup(table):
    """A kit table as {index_1, index_2, values}; a 1-D table has no index_2."""
    found = {"index_1": [float(v) for v in table.get_array("index_1")[0]],
             "values": [[float(v) for v in line] for line in table.get_array("values")]}
    if table.get("index_2") is not None:
        found["index_2"] = [float(v) for v in table.get_array("index_2")[0]]
    return found


def power_groups(cell):
    """The internal_power groups of a kit cell: pin, related pin, when and their tables."""
    groups = []
    for pin in cell.get_groups("pin"):
        for group in pin.get_groups("internal_power"):
            entry = {"pin": unquote(pin.args[0]), "related": unquote(group.get("related_pin") or ""),
                     "when": unquote(group.get("when") or "") or None}
            for kind in ("rise_power", "fall_power"):
                tables = group.get_groups(kind)
                if tables:
                    entry[kind] = lookup(tables[0])
            groups.append(entry)
    return groups
