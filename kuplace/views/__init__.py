import os
import sys
import tempfile
from pathlib import Path


def publish(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def write_view(path, produce, errors):
    """Write what produce() returns, or remove any old view and report the error."""
    try:
        publish(path, produce())
    except (*errors, OSError) as error:
        Path(path).unlink(missing_ok=True)
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
