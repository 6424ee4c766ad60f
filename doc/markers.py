# ==============================================================================
# markers.py  generated blocks between README markers
# ==============================================================================

from pathlib import Path


class MarkerError(Exception):
    pass


def replace_block(path, block, first, last):
    """Put block in place of the text from marker first to marker last, both included."""
    text = Path(path).read_text()
    if text.count(first) != 1 or text.count(last) != 1:
        raise MarkerError(f"{path}: the markers {first} and {last} are not there exactly once")
    start, end = text.index(first), text.index(last) + len(last)
    if end < start:
        raise MarkerError(f"{path}: the marker {last} comes before {first}")
    Path(path).write_text(text[:start] + block + text[end:])
