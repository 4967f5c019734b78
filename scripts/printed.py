# ------------------------------------------------------------------------------
# printed.py             reader of a bench's printed figure lines
# ------------------------------------------------------------------------------

import math
import re

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def figures(path):
    """(line number, name, value) of every 'name = value' line, numbers as floats.

    Blank lines and comments are skipped. Any other line, or a value that is
    not a finite number, raises ValueError naming the file and line.
    """
    with open(path) as handle:
        for number, text in enumerate(handle, 1):
            if not text.strip() or text.lstrip().startswith("#"):
                continue
            match = LINE.match(text)
            if not match:
                raise ValueError(f"{path}:{number}: not a 'name = value' line")
            name, value = match.groups()
            try:
                result = float(value)
            except ValueError:
                raise ValueError(f"{path}:{number}: {name} is '{value}', not a number") from None
            if not math.isfinite(result):
                raise ValueError(f"{path}:{number}: {name} is not a number")
            yield number, name, result
