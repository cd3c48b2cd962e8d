import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KITS = Path(__file__).resolve().parent / "kits"


class KitError(Exception):
    pass


class Kit:
    def __init__(self, name, data, path):
        self.name = name
        self.data = data
        self.path = path

    def __getitem__(self, key):
        return self.data[key]

    def get(self, key, default=None):
        return self.data.get(key, default)

    def layer(self, name):
        try:
            layer, datatype = self.data["layers"][name]
        except KeyError:
            raise KitError(f"kit {self.name} has no layer {name}") from None
        return int(layer), int(datatype)

    @property
    def pdk_path(self):
        return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / self.data["pdk"]

    @property
    def model_library(self):
        return self.pdk_path / self.data["models"]

    def corners(self):
        """The locked sign-off corners of this kit."""
        path = ROOT / self.data["limits"]
        try:
            limits = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise KitError(f"{path}: {error}") from None
        return limits["corner"]


REQUIRED = ("name", "pdk", "limits", "models", "devices", "switch", "rf_segment", "bias_resistor", "layers", "isolation")


def load(name, folder=KITS):
    path = Path(folder) / f"{name}.toml"
    if not path.is_file():
        known = sorted(p.stem for p in Path(folder).glob("*.toml") if "_" not in p.stem)
        raise KitError(f"no kit named {name} (known: {', '.join(known) or 'none'})")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"{path}: cannot read the kit file: {error}") from None
    missing = [key for key in REQUIRED if key not in data]
    if missing:
        raise KitError(f"{path}: the kit file lacks {', '.join(missing)}")
    if data["name"] != name:
        raise KitError(f"{path}: the kit file names itself {data['name']}, not {name}")
    return Kit(name, data, path)
