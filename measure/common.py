import math
import os
import sys

from .table import TableError


class MeasureError(ValueError):
    pass


def env_float(name, default, positive=True):
    text = os.environ.get(name)
    if text is None or not text.strip():
        return default
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{name}={text!r} is not a number") from None
    if not math.isfinite(value) or (positive and value <= 0):
        raise MeasureError(f"{name}={text!r} must be a finite positive number")
    return value


def run_dir():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise MeasureError("SIGNOFF_DIR is not set")
    if not os.path.isdir(path):
        raise MeasureError(f"SIGNOFF_DIR={path} is not a folder")
    return path


def emit(figures, stream=None):
    stream = stream or sys.stdout
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    for name, value in figures.items():
        text = str(int(value)) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}", file=stream)


def main(label, measure, argv=None):
    # Every failure exits 1 with the reason on stderr and no figure on stdout.
    try:
        figures = measure(sys.argv[1:] if argv is None else argv)
        emit(figures)
    except (MeasureError, TableError) as error:
        print(f"{label}: error: {error}", file=sys.stderr)
        return 1
    return 0
