"""CPU of a CI run: each job's CPU from the log of .ci/run, and each bench's runs from the sign-off's run folders.

usage: python3 -m argot.ci_cpu CI_LOG [SIGNOFF_FOLDER ...]
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

JOB = re.compile(r"^== (.+)$")
TIME = re.compile(r"^time: ([\d.]+) s wall, ([\d.]+) s user, ([\d.]+) s system$")
# a run folder of a deck bench holds run.sp, of a command bench command.log.cmd
RUN_FILES = ("run.sp", "command.log.cmd")


class LogError(Exception):
    pass


def jobs(text):
    """(name, wall s, cpu s) of each timed job, in order; a job without its time line fails."""
    found, name = [], None
    for number, line in enumerate(text.splitlines(), start=1):
        job, time = JOB.match(line), TIME.match(line)
        if job and job[1] != "pending":
            if name:
                raise LogError("line %d: job %s has no time line" % (number, name))
            name = job[1]
        elif time:
            if not name:
                raise LogError("line %d: a time line outside a job" % number)
            found.append((name, float(time[1]), float(time[2]) + float(time[3])))
            name = None
    if name:
        raise LogError("job %s has no time line" % name)
    if not found:
        raise LogError("no timed job")
    return found


def runs(folder):
    """Wall seconds of each run folder under a sign-off folder, by (fault, bench)."""
    found = defaultdict(list)
    folder = Path(folder)
    for marker in [path for name in RUN_FILES for path in folder.rglob(name)]:
        run = marker.parent
        parts = run.relative_to(folder).parts
        # spec/BENCH/CORNER or faults/FAULT/run/spec/BENCH/CORNER
        fault = parts[1] if parts[0] == "faults" else ""
        bench = parts[-2]
        stamps = [path.stat().st_mtime for path in run.iterdir() if path.is_file()]
        found[(fault, bench)].append(max(stamps) - min(stamps))
    return found


def table(log_path, folders):
    lines = ["| Job | CPU, core-minutes | Wall, minutes |", "|---|---|---|"]
    timed = jobs(Path(log_path).read_text(errors="replace"))
    for name, wall, cpu in timed:
        lines.append("| %s | %.1f | %.1f |" % (name, cpu / 60, wall / 60))
    lines.append("| total | %.1f | %.1f |" % (sum(cpu for _, _, cpu in timed) / 60, sum(wall for _, wall, _ in timed) / 60))
    for folder in folders:
        found = runs(folder)
        if not found:
            raise LogError("%s: no run folders" % folder)
        lines += ["", "%s:" % Path(folder).name, "",
                  "| Bench | Runs | Wall a run, s | Run-minutes |", "|---|---|---|---|"]
        for (fault, bench), walls in sorted(found.items(), key=lambda item: -sum(item[1])):
            name = "%s, fault %s" % (bench, fault) if fault else bench
            low, high = min(walls), max(walls)
            spread = "%.0f" % low if round(low) == round(high) else "%.0f to %.0f" % (low, high)
            lines.append("| %s | %d | %s | %.1f |" % (name, len(walls), spread, sum(walls) / 60))
        lines.append("| total | %d | | %.1f |" % (sum(len(walls) for walls in found.values()),
                                                  sum(sum(walls) for walls in found.values()) / 60))
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        print(table(argv[1], argv[2:]))
    except (OSError, LogError) as error:
        print("ci_cpu: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
