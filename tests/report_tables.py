# ----------------------------------------------------------------------------
# report_tables.py    Sections and tables of generated reports
# ----------------------------------------------------------------------------

import re

RULE = re.compile(r"^=+( +=+)*$")


def sections(text: str) -> dict[str, list[str]]:
    lines = text.splitlines()
    found = {}
    title = None
    for index, line in enumerate(lines):
        following = lines[index + 1] if index + 1 < len(lines) else ""
        if line and re.fullmatch(r"-+", following) and len(following) == len(line):
            title = line
            found[title] = []
        elif title and not re.fullmatch(r"-+", line):
            found[title].append(line)
    return found


def section(report: dict[str, list[str]], number: int) -> list[str]:
    for title, lines in report.items():
        if title.startswith(f"{number}. "):
            return lines
    raise AssertionError(f"section {number} is missing")


def tables(lines: list[str]) -> list[list[dict[str, str]]]:
    found = []
    index = 0
    while index < len(lines):
        if not RULE.match(lines[index]):
            index += 1
            continue
        starts = [match.start() for match in re.finditer(r"=+", lines[index])]

        def cells(line):
            bounds = starts[1:] + [None]
            return [line[start:end].strip() for start, end in zip(starts, bounds)]

        head = cells(lines[index + 1])
        assert RULE.match(lines[index + 2])
        rows = []
        index += 3
        while not RULE.match(lines[index]):
            rows.append(dict(zip(head, cells(lines[index]))))
            index += 1
        found.append(rows)
        index += 1
    return found
