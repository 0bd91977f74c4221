"""Damage done to a data file the way a broken run would leave it, for the post scripts' tests."""


def damage(lines: list[str], how: str, row: int, value: int, header: tuple[str, str]) -> list[str] | None:
    """The file's lines broken as named at line `row` (0 the header) and its field `value`; None for
    'missing', and the lines unchanged for a kind this does not know."""
    if how == "missing":
        return None
    lines = list(lines)
    if how == "empty":
        return []
    if how == "header":
        lines[0] = lines[0].replace(*header)
    elif how == "garbled":
        lines[row] = lines[row] + lines[row + 1]
    elif how == "short":
        lines[row] = " ".join(lines[row].split()[:-1])
    elif how in ("word", "nan"):
        fields = lines[row].split()
        fields[value] = "abc" if how == "word" else "nan"
        lines[row] = " ".join(fields)
    return lines
