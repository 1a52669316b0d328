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


def _is_array_of_tables(value):
    return isinstance(value, list) and bool(value) and all(isinstance(item, dict) for item in value)


def _split(body):
    """Scalars, tables and arrays of tables of one table's body."""
    tables = {k: v for k, v in body.items() if isinstance(v, dict)}
    arrays = {k: v for k, v in body.items() if _is_array_of_tables(v)}
    scalars = {k: v for k, v in body.items() if k not in tables and k not in arrays}
    return scalars, tables, arrays


def _scalars(lines, scalars):
    width = max((len(_key(k)) for k in scalars), default=0)
    for key, value in scalars.items():
        lines.append(f"{_key(key).ljust(width)} = {_value(value)}")


def dumps(data, header_lines=()):
    """TOML text of a dict whose values are scalars, lists, dicts or lists of dicts.

    Keys keep their insertion order, so the same data always gives the same bytes.
    """
    lines = [f"# {line}" if line else "#" for line in header_lines]
    scalars, tables, arrays = _split(data)
    if lines:
        lines.append("")
    _scalars(lines, scalars)
    _tables(lines, [], tables, arrays)
    return "\n".join(lines).lstrip("\n") + "\n"


def _tables(lines, prefix, tables, arrays):
    for name, body in tables.items():
        path = prefix + [_key(name)]
        scalars, inner, inner_arrays = _split(body)
        if scalars or not (inner or inner_arrays):
            if lines and lines[-1]:
                lines.append("")
            lines.append("[" + ".".join(path) + "]")
            _scalars(lines, scalars)
        _tables(lines, path, inner, inner_arrays)
    for name, items in arrays.items():
        path = prefix + [_key(name)]
        for body in items:
            scalars, inner, inner_arrays = _split(body)
            if lines and lines[-1]:
                lines.append("")
            lines.append("[[" + ".".join(path) + "]]")
            _scalars(lines, scalars)
            _tables(lines, path, inner, inner_arrays)
