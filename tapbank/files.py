# ------------------------------------------------------------------
# files.py   reading TOML inputs and replacing outputs whole
# ------------------------------------------------------------------
import os
import sys
import tempfile
import tomllib
from pathlib import Path

from tapbank.errors import TapbankError


def read_toml(path, error=TapbankError, what="file"):
    """A TOML file as a dict; a missing or garbled file raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} missing: {path}")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise error(f"{path}: not TOML ({problem})") from None


def replace_file(path, write, error=TapbankError, make_folder=False):
    """Write through a temporary file so that a failure leaves no partial output."""
    path = Path(path)
    if make_folder:
        path.parent.mkdir(parents=True, exist_ok=True)
    elif not path.parent.is_dir():
        raise error(f"output folder missing: {path.parent}")
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    os.close(handle)
    try:
        write(temporary)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def replace_text(path, text, error=TapbankError, make_folder=False):
    replace_file(path, lambda temporary: Path(temporary).write_text(text), error, make_folder)


def check_or_replace(path, text, check, describe, source, what, error=TapbankError):
    """Replace a generated file, or with check compare it and write nothing.

    Returns 0 when the file was written or matches, 1 when it differs; describe
    turns the committed and the fresh text into lines that name the differences.
    """
    path = Path(path)
    if not check:
        replace_text(path, text, error)
        print(f"wrote {path}")
        return 0
    if not path.is_file():
        raise error(f"cannot check, {what} missing: {path}")
    committed = path.read_text()
    if committed == text:
        print(f"{path} matches {source}")
        return 0
    print(f"{path} differs from {source}:", file=sys.stderr)
    for line in describe(committed, text):
        print(f"  {line}", file=sys.stderr)
    return 1
