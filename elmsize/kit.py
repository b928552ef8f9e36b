import json
import os
from dataclasses import dataclass, field
from functools import cache
from pathlib import Path

import gdstk


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Layer:
    name: str
    number: int
    datatype: int = 0

    @property
    def text(self):
        return (self.number, 25)


@dataclass(frozen=True)
class KitCell:
    """A cell of the kit's own GDS, placed by reference and never redrawn"""
    cell: gdstk.Cell
    width: float
    height: float
    pins: dict
    nwell: tuple = field(default=())


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    layers: dict
    devices: dict
    corner_library: str
    processes: tuple
    restorer_cell: str
    stdcell_library: str
    rules_json: str

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no layer {name!r}; it has {', '.join(sorted(self.layers))}") from None

    @property
    def ngspice_dir(self):
        return self.root / "libs.tech" / "ngspice"

    @property
    def spiceinit(self):
        return self.ngspice_dir / ".spiceinit"

    @property
    def model_dir(self):
        return self.ngspice_dir / "models"

    @property
    def stdcell_spice(self):
        return self.root / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

    @property
    def stdcell_gds(self):
        return self.root / "libs.ref" / self.stdcell_library / "gds" / f"{self.stdcell_library}.gds"

    @property
    def rules_file(self):
        return self.root / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / self.rules_json

    def rule(self, name):
        """A rule value of the kit's DRC deck in um, by the deck's rule name (NW.d, Cnt.e)."""
        values = _rule_values(self.rules_file, self.name)
        key = name.replace(".", "_")
        if key not in values:
            raise KitError(f"kit {self.name}: {self.rules_file} has no rule {name!r}")
        return float(values[key])

    def cell(self, name):
        """The kit's own cell from its GDS, with its size, its Metal1 pins by label and its NWell box."""
        try:
            library = _gds(self.stdcell_gds, self.name)
        except KitError as error:
            raise KitError(f"{error}; it should hold the cell {name!r}") from None
        found = [cell for cell in library.cells if cell.name == name]
        if not found:
            raise KitError(f"kit {self.name}: {self.stdcell_gds} has no cell {name!r}")
        cell = found[0]
        metal1 = self.layer("Metal1")
        boundary = self.layer("prBoundary")
        boxes = [polygon.bounding_box() for polygon in cell.polygons
                 if (polygon.layer, polygon.datatype) == (boundary.number, boundary.datatype)]
        if len(boxes) != 1:
            raise KitError(f"kit {self.name}: cell {name} of {self.stdcell_gds} has no single prBoundary")
        (x0, y0), (x1, y1) = boxes[0]
        pins = {}
        for label in cell.labels:
            if (label.layer, label.texttype) != metal1.text:
                continue
            for polygon in cell.polygons:
                if (polygon.layer, polygon.datatype) == (metal1.number, metal1.datatype) and \
                        gdstk.inside([label.origin], polygon)[0]:
                    (a, b), (c, d) = polygon.bounding_box()
                    pins[label.text] = tuple(round(value, 4) for value in (a, b, c, d))
                    break
            else:
                raise KitError(f"kit {self.name}: pin {label.text} of cell {name} lies on no Metal1 shape")
        nwell_layer = self.layer("NWell")
        wells = [polygon.bounding_box() for polygon in cell.polygons
                 if (polygon.layer, polygon.datatype) == (nwell_layer.number, nwell_layer.datatype)]
        nwell = ()
        if wells:
            nwell = (min(w[0][0] for w in wells), min(w[0][1] for w in wells),
                     max(w[1][0] for w in wells), max(w[1][1] for w in wells))
            nwell = tuple(round(value, 4) for value in nwell)
        return KitCell(cell, round(x1 - x0, 4), round(y1 - y0, 4), pins, nwell)

    @property
    def mismatch_library(self):
        return self.model_dir / "sg13g2_moslv_mismatch.lib"

    def threshold_sigma(self, kind, w, l):
        """Local threshold mismatch of one device in V, 1 sigma, as the kit's mismatch models draw it."""
        name = f"sg13g2_lv_{kind}_delvto_mm"
        try:
            text = self.mismatch_library.read_text()
        except OSError as error:
            raise KitError(f"kit {self.name}: cannot read {self.mismatch_library} ({error.strerror})") from None
        for line in text.splitlines():
            words = line.replace("=", " = ").split()
            if len(words) >= 4 and words[0].lower() == ".param" and words[1] == name and words[2] == "=":
                return float(words[3]) / (w * l) ** 0.5
        raise KitError(f"kit {self.name}: {self.mismatch_library} has no {name}")

    def check_installed(self):
        missing = [str(p) for p in (self.spiceinit, self.model_dir / self.corner_library) if not p.exists()]
        if missing:
            raise KitError(f"kit {self.name} is incomplete under {self.root}: missing {', '.join(missing)}")
        return self


FILLER_DATATYPE = 22
FILLED = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def _sg13g2_layers():
    table = {
        "Activ": 1, "GatPoly": 5, "Cont": 6, "nSD": 7, "Metal1": 8, "pSD": 14,
        "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49, "Metal4": 50,
        "Via4": 66, "Metal5": 67, "NWell": 31, "TopVia1": 125, "TopMetal1": 126,
        "TopVia2": 133, "TopMetal2": 134,
    }
    layers = {name: Layer(name, number) for name, number in table.items()}
    layers["prBoundary"] = Layer("prBoundary", 189, 4)
    # fill shapes of the layers that the density rules count, as the kit names them
    for name in FILLED:
        layers[f"{name}:filler"] = Layer(f"{name}:filler", table[name], FILLER_DATATYPE)
    return layers


def _sg13g2(root):
    return Kit(
        name="ihp-sg13g2",
        root=Path(root) / "ihp-sg13g2",
        layers=_sg13g2_layers(),
        devices={"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"},
        corner_library="cornerMOSlv.lib",
        processes=("tt", "ss", "ff", "sf", "fs"),
        restorer_cell="sg13g2_inv_1",
        stdcell_library="sg13g2_stdcell",
        rules_json="sg13g2_tech_default.json",
    )


KITS = {"ihp-sg13g2": _sg13g2}


@cache
def _gds(path, kit_name):
    if not Path(path).is_file():
        raise KitError(f"kit {kit_name}: the cell library {path} is missing")
    try:
        return gdstk.read_gds(str(path))
    except Exception as error:
        raise KitError(f"kit {kit_name}: cannot read {path} ({error})") from None


@cache
def _rule_values(path, kit_name):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise KitError(f"kit {kit_name}: cannot read its DRC rule values {path} ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise KitError(f"kit {kit_name}: {path} is not valid JSON ({error})") from None
    values = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(values, dict):
        raise KitError(f"kit {kit_name}: {path} has no drc_rules table")
    return values


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def load(name, root=None):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; kits that exist: {', '.join(sorted(KITS))}")
    return KITS[name](root if root is not None else pdk_root())

