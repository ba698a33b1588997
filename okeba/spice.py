from pathlib import Path


class SpiceError(ValueError):
    pass


def statements(path, title=False):
    """Statements of a SPICE file up to its control block, continuation lines joined and comments dropped."""
    lines = Path(path).read_text().splitlines()
    first = 2 if title else 1
    result = []
    for number, line in enumerate(lines[first - 1:], start=first):
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.lower().startswith(".control"):
            break
        if line.startswith("+"):
            if not result:
                raise SpiceError(f"{path}:{number}: continuation line before any statement")
            result[-1] += " " + line[1:]
        else:
            result.append(line)
    return result
