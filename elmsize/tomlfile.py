import tomllib
from pathlib import Path


def read(path, error):
    """The table of a TOML file; a missing or garbled file raises error naming the path."""
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as failure:
        raise error(f"{path}: cannot be read ({failure.strerror})") from None
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{path}: not valid TOML ({failure})") from None
