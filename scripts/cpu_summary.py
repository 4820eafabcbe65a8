"""CPU time of each sign-off run, from the reports of GNU time -v."""

import sys
from pathlib import Path

FIELDS = {"User time (seconds)": "user", "System time (seconds)": "system",
          "Elapsed (wall clock) time (h:mm:ss or m:ss)": "wall"}


def wall_seconds(text):
    seconds = 0.0
    for part in text.split(":"):
        seconds = seconds * 60 + float(part)
    return seconds


def read_report(path):
    """User, system and wall seconds of one report; a missing or garbled report raises."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        name, _, value = line.strip().rpartition(": ")
        if name in FIELDS:
            found[FIELDS[name]] = wall_seconds(value) if FIELDS[name] == "wall" else float(value)
    missing = [field for field in FIELDS.values() if field not in found]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return found


def main(argv):
    folder, names = Path(argv[0]), argv[1:]
    status = 0
    print(f"{'run':<16} {'user s':>9} {'system s':>9} {'CPU min':>8} {'wall min':>9}")
    for name in names:
        try:
            report = read_report(folder / f"{name}.txt")
        except ValueError as error:
            print(f"{name:<16} error: {error}")
            status = 1
            continue
        cpu = report["user"] + report["system"]
        print(f"{name:<16} {report['user']:9.1f} {report['system']:9.1f} {cpu / 60:8.1f} {report['wall'] / 60:9.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
