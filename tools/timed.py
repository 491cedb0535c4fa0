"""Runs a command and records its wall time and the core time of its process tree."""

import resource
import subprocess
import sys
import time
from pathlib import Path


def main():
    record, command = Path(sys.argv[1]), sys.argv[2:]
    start = time.monotonic()
    status = subprocess.call(command)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cores = (usage.ru_utime + usage.ru_stime) / 60
    line = f"{' '.join(command)}: {wall / 60:.1f} min wall, {cores:.1f} core-minutes, exit {status}"
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(line + "\n")
    print(line)
    return status


if __name__ == "__main__":
    sys.exit(main())
