from pathlib import Path

from herds.errors import HerdsError


def figure(value, unit, basis):
    """A predicted or measured figure as the sizing records keep it."""
    return {"value": value, "unit": unit, "basis": basis}


def clear(path):
    """Removes an earlier output before any input is read, so that a failed run leaves none."""
    path = Path(path)
    if path.is_dir():
        raise HerdsError(f"{path} is a folder, not an output file")
    path.unlink(missing_ok=True)
    partial(path).unlink(missing_ok=True)
    path.parent.mkdir(parents=True, exist_ok=True)
    return path


def partial(path):
    # the suffix stays last, because KLayout picks the format from it
    path = Path(path)
    return path.with_name(f"{path.stem}.partial{path.suffix}")


def write_text(path, text):
    # written under another name and renamed, so an interrupted write leaves no output
    path = Path(path)
    temporary = partial(path)
    temporary.write_text(text)
    temporary.replace(path)
    return path
