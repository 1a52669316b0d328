# ------------------------------------------------------------------
# toml_out.py   deterministic writer for generated TOML files
# ------------------------------------------------------------------
import math


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise ValueError(f"cannot write {value} to TOML")
        text = f"{value:.6f}".rstrip("0")
        return text + "0" if text.endswith(".") else text
    if isinstance(value, str):
        escaped = value.replace("\\", "\\\\").replace('"', '\\"')
        return f'"{escaped}"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    raise TypeError(f"cannot write {type(value).__name__} to TOML")


def _key(key):
    plain = key.replace("_", "").replace("-", "").isalnum()
    return key if plain else _value(key)


def dumps(data, header_lines=()):
    """TOML text of a dict whose values are scalars, lists or dicts of them.

    Keys keep their insertion order, so the same data always gives the same bytes.
    """
    lines = [f"# {line}" if line else "#" for line in header_lines]
    scalars = {k: v for k, v in data.items() if not isinstance(v, dict)}
    tables  = {k: v for k, v in data.items() if isinstance(v, dict)}
    if lines:
        lines.append("")
    width = max((len(_key(k)) for k in scalars), default=0)
    for key, value in scalars.items():
        lines.append(f"{_key(key).ljust(width)} = {_value(value)}")
    _tables(lines, [], tables)
    return "\n".join(lines).lstrip("\n") + "\n"


def _tables(lines, prefix, tables):
    for name, body in tables.items():
        path = prefix + [_key(name)]
        scalars = {k: v for k, v in body.items() if not isinstance(v, dict)}
        inner   = {k: v for k, v in body.items() if isinstance(v, dict)}
        if scalars or not inner:
            if lines:
                lines.append("")
            lines.append("[" + ".".join(path) + "]")
            width = max((len(_key(k)) for k in scalars), default=0)
            for key, value in scalars.items():
                lines.append(f"{_key(key).ljust(width)} = {_value(value)}")
        _tables(lines, path, inner)
