import json
from pathlib import Path

from model.params import Params, ParamsError, read_json

# the tt parameters that the bench closes its loops around when it is given no file
GENERATED = Path(__file__).resolve().parent / "params_tt.json"
SOURCE_KEYS = ("generator", "run")


def load(path):
    """Model parameters from a model bench's params.json, or from a generated file that wraps one.

    A generated file holds the parameters under "params" beside the command that wrote it and the run
    that measured them.
    """
    path = Path(path)
    data = read_json(path)
    if not (isinstance(data, dict) and "params" in data):
        return Params.from_dict(data, str(path))

    for key in SOURCE_KEYS:
        if not isinstance(data.get(key), str) or not data[key].strip():
            raise ParamsError(f"{path}: a generated parameter file must name its {key}")
    unknown = sorted(set(data) - set(SOURCE_KEYS) - {"params"})
    if unknown:
        raise ParamsError(f"{path}: unknown keys {', '.join(unknown)}")
    try:
        return Params.from_dict(data["params"], str(path))
    except ParamsError as error:
        # a field added to Params since the file was made lands here
        raise ParamsError(f"{error}; rerun the model bench at tt and regenerate with {data['generator']}") from None


def source(path):
    """The generator and run named in a generated file, or None for a plain params.json."""
    data = json.loads(Path(path).read_text())
    if isinstance(data, dict) and "params" in data:
        return {key: data[key] for key in SOURCE_KEYS}
    return None
