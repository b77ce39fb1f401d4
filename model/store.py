"""A LoopParams to and from one .npz file: the model bench's cocotb run reads back
what the bench wrote in the same run folder (nothing is shared between runs)."""

import dataclasses
import json

import numpy as np

from .params import LoopParams


def save_params(path, params):
    arrays, scalars = {}, {}
    for f in dataclasses.fields(LoopParams):
        value = getattr(params, f.name)
        if isinstance(value, np.ndarray):
            arrays[f.name] = value
        else:
            scalars[f.name] = value
    np.savez(path, _scalars=json.dumps(scalars), **arrays)


def load_params(path):
    with np.load(path, allow_pickle=False) as data:
        values = json.loads(str(data["_scalars"]))
        for name in data.files:
            if name != "_scalars":
                values[name] = np.array(data[name])
    missing = [f.name for f in dataclasses.fields(LoopParams)
               if f.name not in values and f.default is dataclasses.MISSING and f.default_factory is dataclasses.MISSING]
    if missing:
        raise ValueError(f"{path} lacks the LoopParams fields {', '.join(missing)}")
    return LoopParams(**values)
