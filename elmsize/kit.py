import os
from dataclasses import dataclass
from pathlib import Path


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
class Kit:
    name: str
    root: Path
    layers: dict
    devices: dict
    corner_library: str
    processes: tuple
    restorer_cell: str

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


def _sg13g2_layers():
    table = {
        "Activ": 1, "GatPoly": 5, "Cont": 6, "nSD": 7, "Metal1": 8, "pSD": 14,
        "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49, "Metal4": 50,
        "Via4": 66, "Metal5": 67, "NWell": 31, "TopVia1": 125, "TopMetal1": 126,
    }
    layers = {name: Layer(name, number) for name, number in table.items()}
    layers["prBoundary"] = Layer("prBoundary", 189, 4)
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
    )


KITS = {"ihp-sg13g2": _sg13g2}


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def load(name, root=None):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; kits that exist: {', '.join(sorted(KITS))}")
    return KITS[name](root if root is not None else pdk_root())

