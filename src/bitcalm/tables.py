import tomllib
from pathlib import Path


def read(path, error):
    """The TOML table at path; a missing or unparsable file raises error."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{Path(path)}: {problem}") from None
