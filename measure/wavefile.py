from pathlib import Path

import numpy as np

from . import MeasureError


def vector_name(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    if name.startswith("i(") and name.endswith(")"):
        return "i_" + name[2:-1]
    if name.endswith("#branch"):
        return "i_" + name[: -len("#branch")]
    return name


def _lines(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    return lines


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read(path, columns=()):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by normalised name."""
    lines = _lines(path)
    header = lines[0][1]
    if any(_is_number(word) for word in header):
        raise MeasureError(f"{path}: first line is not a header of vector names")
    names = [vector_name(word) for word in header]
    if len(set(names)) < len(names):
        raise MeasureError(f"{path}: repeated column names {' '.join(names)}")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (found {' '.join(names)})")

    # DATA ROWS
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} fields under {len(names)} names")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    try:
        data = np.array([words for _, words in lines[1:]], dtype=float)
    except ValueError:
        number = next(number for number, words in lines[1:] if not all(map(_is_number, words)))
        raise MeasureError(f"{path}:{number}: not a number") from None
    if not np.isfinite(data).all():
        raise MeasureError(f"{path}: NaN or infinite values")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_info(path, keys=()):
    """Floats from a file of 'key value' lines."""
    info = {}
    for number, words in _lines(path):
        if len(words) != 2 or not _is_number(words[1]):
            raise MeasureError(f"{path}:{number}: expected 'key value', found '{' '.join(words)}'")
        info[words[0].lower()] = float(words[1])
    missing = [key for key in keys if key not in info]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return info


def time_axis(path, data):
    time = data["time"]
    if (np.diff(time) < 0).any():
        raise MeasureError(f"{path}: time goes backwards")
    if time[-1] <= time[0]:
        raise MeasureError(f"{path}: no time span")
    return time
