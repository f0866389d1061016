"""A run folder set up for ngspice with the kit: its .spiceinit (OSDI models, the model path) and
one thread."""
import os
import re
import shutil
from pathlib import Path

from dowlq import kit


class SetupError(Exception):
    """ngspice or the kit's set-up is missing; one line."""


def prepare(folder):
    """(ngspice's path, the environment) for a run in folder, with the kit's .spiceinit copied in
    and one thread set."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise SetupError("ngspice is not on PATH")
    init = kit.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise SetupError(f"{init}: no such file; the kit's ngspice set-up is needed")
    # ngspice's OpenMP build otherwise evaluates devices on two threads
    (Path(folder) / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    return exe, dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")


def failed(code, log):
    """ngspice can exit 0 after an error in a .control script, so its error lines count too."""
    return code != 0 or re.search(r"(?im)^\s*error", log) is not None
