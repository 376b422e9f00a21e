import tomllib
from pathlib import Path

from .errors import InputError


def read_spec(root):
    path = Path(root) / "spec" / "accuracy.toml"
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(path, None, f"cannot read the accuracy bounds: {error}") from error


def allowed(value, percent, absolute):
    return max(abs(value) * percent / 100.0, absolute)
