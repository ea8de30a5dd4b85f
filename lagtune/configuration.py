"""signoff configurations as the project's reports read them."""

import tomllib


class ConfigurationError(Exception):
    pass


def chain(path, root, seen=()):
    """The configuration and every file it includes, included files first."""
    if path in seen:
        raise ConfigurationError(f"{path}: includes itself")
    if not path.is_file():
        raise ConfigurationError(f"{path}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigurationError(f"{path}: not TOML: {error}") from None
    include = data.get("include", [])
    files = []
    for name in [include] if isinstance(include, str) else include:
        files += chain(root / name, root, seen + (path,))
    return files + [(path, data)]
