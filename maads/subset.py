import csv
from pathlib import Path


class TableError(ValueError):
    pass


def read_table(path):
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            fields = reader.fieldnames
            rows = []
            for row in reader:
                # a short row fills with None and a long one keeps its extra fields under None
                if None in row or None in row.values():
                    raise TableError(f"{path}, line {reader.line_num}: not the header's {len(fields)} fields")
                rows.append(row)
    except OSError as error:
        raise TableError(f"{path}: {error.strerror or error}") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise TableError(f"{path}: {error}") from None
    if not fields or not rows:
        raise TableError(f"{path}: no header or no rows")
    if len(set(fields)) != len(fields):
        raise TableError(f"{path}: a column name appears twice in the header")
    return fields, rows


def committed_row(path, key):
    fields, rows = read_table(path)
    missing = [name for name in key if name not in fields]
    if missing:
        raise TableError(f"{path}: no column {', '.join(missing)}")
    matches = [row for row in rows if all(row[name] == value for name, value in key.items())]
    named = ", ".join(f"{name} {value}" for name, value in key.items())
    if len(matches) != 1:
        raise TableError(f"{path}: {len(matches)} rows with {named}, not 1")
    return fields, matches[0]


def row_differences(made, committed, fields, ignored=()):
    differences = []
    for name in list(fields) + [name for name in made if name not in fields]:
        if name in ignored:
            continue
        made_text = str(made[name]) if name in made else None
        if made_text != committed.get(name):
            differences.append((name, made_text, committed.get(name)))
    return differences


def compare_row(made, path, key, ignored=()):
    """whether the made row equals the committed one in every field but the ignored ones, and the report lines"""
    try:
        fields, committed = committed_row(path, key)
    except TableError as error:
        return False, [f"no committed row to compare with: {error}"]
    differences = row_differences(made, committed, fields, ignored)
    lines = [f"{name}: made {made_value!r}, committed {committed_value!r}"
             for name, made_value, committed_value in differences]
    if differences:
        lines.append(f"row differs from the committed row in {', '.join(name for name, _, _ in differences)}")
    else:
        compared = len([name for name in fields if name not in ignored])
        lines.append(f"row equals the committed row in all {compared} compared fields"
                     + (f", {' and '.join(ignored)} not compared" if ignored else ""))
    return not differences, lines
