"""Write files whole or not at all: each goes to a temporary file beside it, then all are renamed."""
import os
import tempfile
from pathlib import Path


class WriteError(OSError):
    """One of the files could not be staged; none was written. .path names it."""

    def __init__(self, path, reason):
        super().__init__(f"{path}: can't write ({reason})")
        self.path = path


def write_all(items):
    """items: [(path, text or bytes)]. Stages every file first, so a bad path leaves no file behind."""
    staged = []
    try:
        for path, text in items:
            path = Path(path)
            if path.is_dir():
                raise WriteError(path, "a directory")
            try:
                fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
                staged.append((tmp, path))
                with os.fdopen(fd, "wb" if isinstance(text, bytes) else "w") as fh:
                    fh.write(text)
                os.chmod(tmp, 0o644)  # mkstemp's 0600 would outlive the rename
            except OSError as e:
                raise WriteError(path, e.strerror or type(e).__name__) from None
        for tmp, path in staged:
            os.replace(tmp, path)
        staged = []
    finally:
        for tmp, _ in staged:
            try:
                os.unlink(tmp)
            except OSError:
                pass


def check_folder(folder):
    """Raise WriteError unless folder is a directory or can be made as one: the first part of the
    path that exists must be a directory that can be written."""
    folder = Path(folder)
    probe = folder
    while not probe.exists() and probe.parent != probe:
        probe = probe.parent
    if not probe.is_dir():
        raise WriteError(folder, f"{probe} is not a directory")
    if not os.access(probe, os.W_OK | os.X_OK):
        raise WriteError(folder, f"{probe} can't be written")


def make_folder(folder):
    try:
        Path(folder).mkdir(parents=True, exist_ok=True)
    except OSError as e:
        raise WriteError(folder, e.strerror or type(e).__name__) from None
