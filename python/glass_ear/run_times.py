import argparse
import re
import sys
from pathlib import Path

SAMPLE = re.compile(r"_sample_\d+(?=/)")


class RunTimesError(RuntimeError):
    pass


# Each tool run under signoff leaves NAME.log.cmd when it starts and NAME.log
# as it ends, so the two files' times bound the run.

def runs(folder):
    """(run, start, seconds) of every tool run below folder, start from the first run's."""
    found = []
    for command in sorted(Path(folder).rglob("*.log.cmd")):
        log = command.with_name(command.name[: -len(".cmd")])
        if not log.is_file():
            raise RunTimesError(f"{command} has no {log.name} beside it")
        begin, end = command.stat().st_mtime, log.stat().st_mtime
        if end < begin:
            raise RunTimesError(f"{log} is older than its command line")
        name = f"{command.parent.relative_to(folder).as_posix()}/{log.name[: -len('.log')]}"
        found.append((name, begin, end - begin))
    if not found:
        raise RunTimesError(f"no tool run below {folder}")
    first = min(begin for _, begin, _ in found)
    return [(name, begin - first, seconds) for name, begin, seconds in found]


def summary(found):
    """One row a run, the mismatch samples of one bench and corner folded into one row."""
    groups = {}
    for name, start, seconds in found:
        key = SAMPLE.sub("_samples", name)
        groups.setdefault(key, []).append((start, seconds))
    rows = []
    for key, entries in groups.items():
        starts = [start for start, _ in entries]
        lengths = [seconds for _, seconds in entries]
        rows.append((key, len(entries), min(starts), max(start + length for start, length in entries),
                     min(lengths), max(lengths)))
    return sorted(rows, key=lambda row: -row[5])


def table(rows):
    lines = ["| Run | Count | Start (s) | End (s) | Length (s) |", "|---|---|---|---|---|"]
    for key, count, start, end, shortest, longest in rows:
        length = f"{shortest:.0f}" if count == 1 else f"{shortest:.0f} to {longest:.0f}"
        lines.append(f"| {key} | {count} | {start:.0f} | {end:.0f} | {length} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="glass_ear.run_times")
    parser.add_argument("folders", nargs="+", help="signoff's build folder of a configuration")
    args = parser.parse_args(argv)
    try:
        for folder in args.folders:
            print(f"run times in {folder}:")
            print("\n".join(table(summary(runs(folder)))))
    except (OSError, RunTimesError) as error:
        print(f"run times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
