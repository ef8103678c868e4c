#!/usr/bin/env python3
"""The longest tool runs of signoff's run folders, each from the time its command line was written to the time its log last changed."""

import argparse
import pathlib
import sys


class RunTimeError(Exception):
    pass


def runs(folders):
    """[(name, started, elapsed)] in seconds, started from the first run found. Every command line
    (NAME.log.cmd) must have its log beside it."""
    found = []
    for folder in folders:
        folder = pathlib.Path(folder)
        if not folder.is_dir():
            raise RunTimeError(f"{folder} is not a folder")
        for command in sorted(folder.rglob("*.log.cmd")):
            log = command.with_name(command.name[:-len(".cmd")])
            if not log.is_file():
                raise RunTimeError(f"{command} has no log beside it")
            begun = command.stat().st_mtime
            ended = log.stat().st_mtime
            if ended < begun:
                raise RunTimeError(f"{log} is older than its command line")
            found.append((str(log.parent.relative_to(folder.parent)) + "/" + log.name, begun, ended - begun))
    if not found:
        raise RunTimeError("no run folders with a command line and a log")
    first = min(begun for _, begun, _ in found)
    return [(name, begun - first, elapsed) for name, begun, elapsed in found]


def longest(found, count):
    return sorted(found, key=lambda run: (-run[2], run[0]))[:count]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=pathlib.Path, help="signoff output folders, such as build/signoff/sar")
    parser.add_argument("--top", type=int, default=10)
    arguments = parser.parse_args(argv)
    try:
        found = runs(arguments.folders)
    except RunTimeError as error:
        print(f"run times: {error}", file=sys.stderr)
        return 1
    print(f"{len(found)} runs, {sum(run[2] for run in found) / 60:.1f} minutes of elapsed time in all; the longest:")
    print(f"  {'elapsed (min)':>13}  {'started at (min)':>16}  run")
    for name, started, elapsed in longest(found, arguments.top):
        print(f"  {elapsed / 60:13.1f}  {started / 60:16.1f}  {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
