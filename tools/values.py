import csv
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]


class ValuesError(ValueError):
    pass


def read_records(path):
    """Every figure of signoff's values.csv as a dict of its fields (value as text) and its line."""
    path = Path(path)
    records = []
    try:
        with path.open(newline="") as handle:
            reader = csv.reader(handle, strict=True)
            header = next(reader, None)
            if header != HEADER:
                raise ValuesError(f"{path}: header {header} is not {','.join(HEADER)}")
            for fields in reader:
                if not fields:
                    continue
                if len(fields) != len(HEADER):
                    raise ValuesError(f"{path}:{reader.line_num}: {len(fields)} fields in {fields}, "
                                      f"expected {len(HEADER)}")
                record = dict(zip(HEADER, (field.strip() for field in fields)))
                record["line"] = reader.line_num
                records.append(record)
    except OSError as error:
        raise ValuesError(f"{path}: {error.strerror}") from None
    except (csv.Error, UnicodeDecodeError) as error:
        raise ValuesError(f"{path}: unreadable ({error})") from None
    if not records:
        raise ValuesError(f"{path}: no figures")
    return records
