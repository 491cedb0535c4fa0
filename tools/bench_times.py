"""Core-minutes of each bench and fault of the last signoff run, from its run folders.

Every ngspice run of sign-off has a folder of its own and one thread, so the span from
the folder's first file to its last write is that run's core time. A command bench runs
its ngspice processes one after another, so the same holds for it. Runs of a bench that
overlap in time on different cores still add up, as core time should.
"""

import sys
from pathlib import Path


class TimesError(RuntimeError):
    """The run folders cannot give a time."""


def run_span(folder):
    """Seconds from the first file written in folder to the last, counting subfolders."""
    stamps = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if len(stamps) < 2:
        raise TimesError(f"{folder} holds {len(stamps)} file(s), too few to time a run")
    return max(stamps) - min(stamps)


def bench_minutes(spec_dir):
    """Core-minutes and run count of each bench under spec_dir, largest first."""
    spec_dir = Path(spec_dir)
    if not spec_dir.is_dir():
        raise TimesError(f"{spec_dir} is missing; signoff has not run the benches")
    result = {}
    for bench in sorted(path for path in spec_dir.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise TimesError(f"{bench} holds no run folder")
        result[bench.name] = (sum(run_span(run) for run in runs) / 60, len(runs))
    if not result:
        raise TimesError(f"{spec_dir} holds no bench")
    return dict(sorted(result.items(), key=lambda item: (-item[1][0], item[0])))


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py build/signoff/NAME/spec", file=sys.stderr)
        return 2
    try:
        minutes = bench_minutes(argv[1])
    except (TimesError, OSError) as error:
        print(f"bench times: {error}", file=sys.stderr)
        return 1
    for name, (value, count) in minutes.items():
        print(f"bench {name}: {value:.2f} core-minutes over {count} runs")
    print(f"benches in all: {sum(value for value, _ in minutes.values()):.2f} core-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
