"""Figures printed as name = value"""


def printed(output: str) -> dict:
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        if value and " " not in name:
            values[name] = float(value)
    return values
