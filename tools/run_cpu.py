#!/usr/bin/env python3
"""Prints the CPU time of a bench run from the kernel's accounting of its processes.

    run_cpu.py --ancestor ngspice     from a deck's `shell` line: the calling ngspice process
    run_cpu.py -- COMMAND ...         runs a command bench and adds up its processes

The line it prints, `run cpu seconds: N` (user plus system time, children included), is what
tools/results_table.py reads from every run's log.
"""
import os
import resource
import subprocess
import sys

LINE = "run cpu seconds: {:.1f}"


def stat_fields(pid, proc="/proc"):
    """(command name, parent pid, user + system seconds of it and its waited-for children)."""
    with open(f"{proc}/{pid}/stat") as f:
        text = f.read()
    # The command name is in parentheses and may hold spaces.
    name = text[text.index("(") + 1:text.rindex(")")]
    rest = text[text.rindex(")") + 2:].split()
    ticks = os.sysconf("SC_CLK_TCK")
    parent = int(rest[1])
    utime, stime, cutime, cstime = (int(value) for value in rest[11:15])
    return name, parent, (utime + stime + cutime + cstime) / ticks


def ancestor_seconds(name, pid=None, proc="/proc"):
    pid = os.getppid() if pid is None else pid
    while pid > 1:
        command, parent, seconds = stat_fields(pid, proc)
        if command == name:
            return seconds
        pid = parent
    raise LookupError(f"no process named {name} above this one")


def command_seconds(command):
    status = subprocess.call(command)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return status, usage.ru_utime + usage.ru_stime


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 2 and argv[0] == "--ancestor":
        try:
            seconds = ancestor_seconds(argv[1])
        except (LookupError, OSError, ValueError) as error:
            print(f"run_cpu: {error}", file=sys.stderr)
            return 1
        print(LINE.format(seconds), flush=True)
        return 0
    if len(argv) >= 2 and argv[0] == "--":
        status, seconds = command_seconds(argv[1:])
        print(LINE.format(seconds), flush=True)
        return status
    print("usage: run_cpu.py --ancestor NAME | run_cpu.py -- COMMAND ...", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
