import pathlib


def read_text(path, name, kind, error):
    """The text of a file, or error with one line naming the file where it cannot be read or is not text."""
    path = pathlib.Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as cause:
        raise error(f"cannot read the {name} {path}: {cause.strerror}") from None
    except UnicodeDecodeError as cause:
        raise error(f"{path} is not a text {kind} (byte {cause.start} is not UTF-8)") from None
    if "\0" in text:
        raise error(f"{path} is not a text {kind} (it holds a NUL byte)")
    return text
