from pathlib import Path


class PendingError(Exception):
    pass


def rows(text, source="pending"):
    """(line number, key, reason) of every row; a row without a NAME:CHECK key or a reason is an error."""
    result = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{source}:{number}: row has no reason: {line!r}")
        if ":" not in parts[0]:
            raise PendingError(f"{source}:{number}: row has no NAME:CHECK key: {line!r}")
        result.append((number, parts[0], parts[1].strip()))
    return result


def read(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PendingError(f"{path}: {error}")
    return rows(text, str(path))


def cell_key(library, cell, corner):
    return f"{library}:liberty:{cell}/{corner}/present"


def corner_key(library, corner):
    return f"{library}:liberty:{corner}/present"


def arc_key(library, cell, corner, arc):
    return f"arc:{library}:{cell}/{corner}/{arc}"


def problems(listed, library, built, cells_left_out, arcs_left_out):
    """What the pending rows and a run's left-out parts disagree on.

    built holds the (cell, corner) pairs of the run, cells_left_out their refused pairs and arcs_left_out
    (cell, corner, arc) triples. A part left out at a corner that stands on the list as a whole is covered
    by that row.
    """
    keys = {key for _, key, _ in listed}
    found = []
    expected = set()
    for cell, corner in cells_left_out:
        expected.add(cell_key(library, cell, corner))
    for cell, corner, arc in arcs_left_out:
        expected.add(arc_key(library, cell, corner, arc))
    for key in sorted(expected):
        corner = key.split("/")[1]
        if key not in keys and corner_key(library, corner) not in keys:
            found.append(f"{key} is left out but has no row")

    # a row of a part that this run built and did not leave out no longer holds
    for number, key, _ in listed:
        if not (key.startswith(f"{library}:liberty:") or key.startswith(f"arc:{library}:")):
            continue
        parts = key.split(":", 2)[2].split("/")
        if len(parts) < 3:
            continue
        if (parts[0], parts[1]) in built and key not in expected:
            found.append(f"row {number} {key}: nothing of it was left out in this run")
    return found
