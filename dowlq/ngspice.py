"""A run folder set up for ngspice with the kit: its .spiceinit (OSDI models, the model path) and
one thread."""
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from dowlq import kit


class SetupError(Exception):
    """ngspice or the kit's set-up is missing; one line."""


class RunError(Exception):
    """A run that failed, printed an error or ran over its time; ends with the log's last lines."""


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


def run(folder, name, text, label, time_limit_s, log_lines=12):
    """ngspice -b on text, written to folder/name, its log kept in folder/ngspice.log:
    (log, CPU seconds, peak memory in bytes). SetupError or RunError where there is no run."""
    folder = Path(folder)
    exe, env = prepare(folder)
    (folder / name).write_text(text)
    with open(folder / "ngspice.log", "w") as log:
        p = subprocess.Popen([exe, "-b", name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                             env=env)
        start = time.monotonic()
        while True:
            pid, status, usage = os.wait4(p.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() - start > time_limit_s:
                p.kill()
                os.wait4(p.pid, 0)
                raise RunError(f"{label}: ngspice ran over {time_limit_s} s")
            time.sleep(0.05)
    code = os.waitstatus_to_exitcode(status)
    text_out = (folder / "ngspice.log").read_text()
    if failed(code, text_out):
        tail = "\n".join(text_out.strip().splitlines()[-log_lines:])
        raise RunError(f"{label}: ngspice exit {code}; the log ends:\n{tail}")
    return text_out, usage.ru_utime + usage.ru_stime, usage.ru_maxrss * 1024
