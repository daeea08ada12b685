"""The fitted parameters of one corner as a JSON file; a missing, garbled or incomplete file fails."""

import json
import math
from dataclasses import asdict, fields
from pathlib import Path

from model.atten import Atten
from model.channel import Channel
from model.comp import Comp
from model.noise import Noise
from model.obuf import Obuf
from model.preamp import Preamp

PARTS = {"atten": Atten, "preamp": Preamp, "comp": Comp, "obuf": Obuf, "noise": Noise}


class ParameterError(Exception):
    pass


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}: not a finite number: {value!r}")
    return float(value)


def save(channel, path, about):
    data = {"about": about}
    for name in PARTS:
        part = asdict(getattr(channel, name))
        data[name] = {k: (list(map(float, v)) if isinstance(v, tuple) else float(v)) for k, v in part.items()}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def load(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: {error}")
    if not isinstance(data, dict):
        raise ParameterError(f"{path}: not a table")
    parts = {}
    for name, kind in PARTS.items():
        table = data.get(name)
        if not isinstance(table, dict):
            raise ParameterError(f"{path}: no {name}")
        values = {}
        for field in fields(kind):
            if field.name not in table:
                raise ParameterError(f"{path}: {name}.{field.name} missing")
            value = table[field.name]
            where = f"{path}: {name}.{field.name}"
            if isinstance(value, list):
                if not value:
                    raise ParameterError(f"{where}: empty")
                values[field.name] = tuple(_number(v, where) for v in value)
            else:
                values[field.name] = _number(value, where)
        extra = set(table) - {f.name for f in fields(kind)}
        if extra:
            raise ParameterError(f"{path}: {name} has unknown {sorted(extra)}")
        parts[name] = kind(**values)
    return Channel(**parts), data.get("about", {})
