import os
from dataclasses import dataclass, field
from pathlib import Path


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Layer:
    name: str
    number: int
    datatype: int = 0

    @property
    def pin(self):
        return (self.number, 2)

    @property
    def text(self):
        return (self.number, 25)


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    layers: dict
    rules: dict
    devices: dict
    corner_library: str
    processes: tuple
    restorer_cell: str
    grid: float = 0.005
    notes: dict = field(default_factory=dict)

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no layer {name!r}; it has {', '.join(sorted(self.layers))}") from None

    def rule(self, name):
        try:
            return self.rules[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no rule {name!r}") from None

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
    def drc_script(self):
        return self.root / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"

    def check_installed(self):
        missing = [str(p) for p in (self.spiceinit, self.model_dir / self.corner_library, self.drc_script) if not p.exists()]
        if missing:
            raise KitError(f"kit {self.name} is incomplete under {self.root}: missing {', '.join(missing)}")
        return self


def _sg13g2_layers():
    table = {
        "Activ": 1, "GatPoly": 5, "Cont": 6, "nSD": 7, "Metal1": 8, "pSD": 14,
        "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49, "Metal4": 50,
        "Via4": 66, "Metal5": 67, "NWell": 31, "TopVia1": 125, "TopMetal1": 126,
    }
    layers = {name: Layer(name, number) for name, number in table.items()}
    layers["prBoundary"] = Layer("prBoundary", 189, 4)
    return layers


# design rules used by the generators, in um (kit DRC deck names)
SG13G2_RULES = {
    "Act.a": 0.15, "Act.b": 0.21,
    "Gat.a": 0.13, "Gat.b": 0.18, "Gat.c": 0.18, "Gat.d": 0.07,
    "Cnt.a": 0.16, "Cnt.b": 0.18, "Cnt.c": 0.07, "Cnt.d": 0.07, "Cnt.e": 0.14, "Cnt.f": 0.11,
    "M1.a": 0.16, "M1.b": 0.18, "M1.c1": 0.05, "M1.d": 0.09,
    "Mx.a": 0.20, "Mx.b": 0.21, "Mx.c1": 0.05, "Mx.d": 0.144,
    "V.a": 0.19, "V.b": 0.22, "V1.c": 0.01, "Vx.c": 0.005,
    "NW.a": 0.62, "NW.c": 0.31, "NW.d": 0.31, "NW.e": 0.24, "NW.f": 0.24,
    "pSD.a": 0.31, "pSD.b": 0.31, "pSD.c": 0.18, "pSD.c1": 0.03, "pSD.d": 0.18, "pSD.d1": 0.03,
    "pSD.i": 0.30, "pSD.j": 0.30,
}


def _sg13g2(root):
    return Kit(
        name="ihp-sg13g2",
        root=Path(root) / "ihp-sg13g2",
        layers=_sg13g2_layers(),
        rules=SG13G2_RULES,
        devices={"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"},
        corner_library="cornerMOSlv.lib",
        processes=("tt", "ss", "ff", "sf", "fs"),
        restorer_cell="sg13g2_inv_1",
    )


KITS = {"ihp-sg13g2": _sg13g2}


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def load(name, root=None):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; kits that exist: {', '.join(sorted(KITS))}")
    return KITS[name](root if root is not None else pdk_root())


def ngspice_env(kit):
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit.root.parent)
    env["PDK"] = kit.root.name
    return env
