"""ngspice's wrdata output: a line of names, then rows of numbers."""
from pathlib import Path

import numpy as np


class WrdataError(ValueError):
    """A file that isn't wrdata output of the expected width; one line naming file and line."""


def read(path, columns, least=2):
    """The rows of a wrdata file as an array, each of `columns` numbers, at least `least` rows."""
    path = Path(path)
    rows = []
    for no, line in enumerate(path.read_text().splitlines(), 1):
        if no == 1:
            continue
        try:
            values = [float(x) for x in line.split()]
        except ValueError:
            raise WrdataError(f"{path.name}:{no}: a line of wrdata output that isn't read") from None
        if len(values) != columns:
            raise WrdataError(f"{path.name}:{no}: {len(values)} numbers, {columns} expected")
        rows.append(values)
    if len(rows) < least:
        raise WrdataError(f"{path.name}: {len(rows)} rows of wrdata output")
    return np.array(rows)
