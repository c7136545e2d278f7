"""Two-column text files that the benches and the model bench write."""

import math
from pathlib import Path


def word_number_lines(path, heading, error=ValueError, first=str):
    """(line number, first word, number) of every line 'word number', blank lines and # comments skipped.
    The first word is converted by first. A missing file, a line of another shape or a number that is not
    finite raises error."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as failure:
        raise error(f"{path}: {failure.strerror}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            word, value = first(words[0]), float(words[1])
        except ValueError:
            raise error(f"{path}:{number}: expected '{heading}', read {line[:60]!r}") from None
        if not math.isfinite(value):
            raise error(f"{path}:{number}: expected '{heading}', read {line[:60]!r}")
        rows.append((number, word, value))
    return rows
