import math

import yaml

from .errors import BladeError

GRID_UM = 0.005
WMIN_UM = 0.15      # Act.a
LMIN_UM = 0.13      # Gat.a

DEVICES = {
    "static": {"INV_X1": ("MN", "MP")},
    "domino": ("MPRE", "MFOOT", "PDN", "MKN", "MINVP", "MINVN"),
}


def on_grid(value):
    return math.isclose(value / GRID_UM, round(value / GRID_UM), abs_tol=1e-6)


def snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 4)


def check_device(where, name, entry):
    if not isinstance(entry, dict) or set(entry) != {"w", "l"}:
        raise BladeError(f"{where}: {name} needs exactly w and l, in um")
    for key, least in (("w", WMIN_UM), ("l", LMIN_UM)):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BladeError(f"{where}: {name}.{key} is {value!r}, not a number of um")
        if value < least - 1e-9:
            raise BladeError(f"{where}: {name}.{key} = {value} um is below the least {least} um")
        if not on_grid(value):
            raise BladeError(f"{where}: {name}.{key} = {value} um is off the {GRID_UM} um grid")
    return {"w": float(entry["w"]), "l": float(entry["l"])}


def read(path, spec):
    """The size file of a cell, checked: {'devices': {name: {'w', 'l'}}, ...} in um."""
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise BladeError(f"{path} is missing: every {spec.kind} cell needs its size file") from None
    except IsADirectoryError:
        raise BladeError(f"{path} is a folder, not a size file") from None
    except UnicodeDecodeError as error:
        raise BladeError(f"{path} is not UTF-8 text (byte 0x{error.object[error.start]:02x} at offset {error.start}); "
                         "save it as UTF-8") from None
    except OSError as error:
        raise BladeError(f"{path} can't be read: {error.strerror}") from None
    try:
        data = yaml.safe_load(text)
    except yaml.YAMLError as error:
        raise BladeError(f"{path} is not readable YAML: {str(error).splitlines()[0]}") from None
    if not isinstance(data, dict):
        raise BladeError(f"{path} holds no mapping of sizes")
    owner = spec.sizes_from or spec.name
    if data.get("cell") != owner:
        shared = f" (whose sizes {spec.name} takes)" if spec.sizes_from else ""
        raise BladeError(f"{path} is the size file of {data.get('cell')!r}, not of {owner}{shared}")
    devices = data.get("devices")
    wanted = DEVICES[spec.kind][spec.name] if spec.kind == "static" else DEVICES[spec.kind]
    if not isinstance(devices, dict) or set(devices) != set(wanted):
        have = sorted(devices) if isinstance(devices, dict) else devices
        raise BladeError(f"{path}: devices must be exactly {', '.join(wanted)}; it has {have}")
    data["devices"] = {name: check_device(path, name, devices[name]) for name in wanted}
    return data
