"""One step of the flow, bounded in time and run once more if it hangs.

  python3 flow/bounded_step.py --name NAME --idle S --limit S --log FILE --record FILE
                               [--keep DIR ...] -- COMMAND [ARG ...]

The step runs in a session of its own, its output appended to --log. It is hung when either
  - its whole process tree (every process of its session, and every descendant) has used no CPU
    time and started or ended no process for --idle seconds while it has not finished: a blocked
    tree (a process waiting on another's reply that never comes) uses none, where a slow or busy
    machine still gives a live one some CPU every second, so this test does not depend on the
    machine's speed; or
  - it has run --limit seconds of wall time, the last resort for a step that spins and never ends.
A hung step is killed (its session and descendants), every file it added under the --keep
folders is removed, so that the retry starts from the previous step's results, and it runs once
more; a second hang fails. A step that fails by itself (a non-zero exit) is not run again. Each
hang is said in the log and on stderr, and its step's name is appended to --record (one line a
retry).

Exit: the step's own exit status; 124 after a second hang; 125 when a hung step cannot be
cleaned up (it changed a file that an earlier step wrote, so a retry would not start from the
earlier results); 2 on wrong arguments.
"""

import argparse
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

HUNG_TWICE = 124
NOT_CLEAN = 125
TICK = os.sysconf("SC_CLK_TCK")


def proc_table():
    """{pid: (ppid, sid, cpu ticks)} of every process now; the ticks are utime + stime + cutime +
    cstime, so a reaped child's time moves into its parent's and the sum over a tree is kept."""
    table = {}
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            text = Path(f"/proc/{entry}/stat").read_text()
        except OSError:  # ended since the listing
            continue
        fields = text[text.rindex(")") + 2:].split()  # after "pid (comm) "; comm may hold spaces
        # fields[0] is the state (field 3 of proc(5)): ppid 4, sid 6, utime 14 .. cstime 17
        table[int(entry)] = (int(fields[1]), int(fields[3]), sum(int(f) for f in fields[11:15]))
    return table


def tree(root, table):
    """The pids of root's session and of its descendants (a daemon that left the tree keeps the
    session)."""
    members = {pid for pid, (_, sid, _) in table.items() if sid == root}
    members.add(root)
    grown = True
    while grown:
        more = {pid for pid, (ppid, _, _) in table.items() if ppid in members} - members
        members |= more
        grown = bool(more)
    return {pid for pid in members if pid in table}


def usage(root):
    """(set of pids, total CPU ticks) of root's tree now."""
    table = proc_table()
    pids = tree(root, table)
    return frozenset(pids), sum(table[pid][2] for pid in pids)


def kill_tree(proc):
    """SIGTERM to the step's session and descendants, SIGKILL to what is left 10 s later."""
    for sig, grace in ((signal.SIGTERM, 10.0), (signal.SIGKILL, 5.0)):
        pids = tree(proc.pid, proc_table())
        for pid in pids:
            try:
                os.kill(pid, sig)
            except ProcessLookupError:
                pass
        end = time.monotonic() + grace
        while time.monotonic() < end:
            if proc.poll() is not None and not (tree(proc.pid, proc_table()) - {proc.pid}):
                return
            time.sleep(0.2)
    proc.wait()


def snapshot(folders):
    """{path: (mtime_ns, size)} of every file under the folders."""
    files = {}
    for folder in folders:
        for path in Path(folder).rglob("*"):
            if path.is_file() and not path.is_symlink():
                st = path.stat()
                files[path] = (st.st_mtime_ns, st.st_size)
    return files


def clean(before, folders):
    """Remove what the hung step added under the folders. Returns the earlier files it changed
    (none, for a step that only adds its own files)."""
    after = snapshot(folders)
    changed = sorted(str(p) for p in before if p in after and after[p] != before[p])
    changed += sorted(str(p) for p in before if p not in after)
    for path in after:
        if path not in before:
            path.unlink()
    for folder in folders:  # folders the step made, deepest first
        for path in sorted(Path(folder).rglob("*"), key=lambda p: -len(p.parts)):
            if path.is_dir() and not path.is_symlink() and not any(path.iterdir()) \
                    and not any(str(q).startswith(str(path) + os.sep) for q in before):
                path.rmdir()
    return changed


def say(log, text):
    line = f"flow: {text}"
    print(line, file=sys.stderr, flush=True)
    with open(log, "a") as f:
        f.write(f"\n{line}\n")


def attempt(command, log, idle, limit, poll):
    """Run the command once. Returns (exit status, None) or (None, why it hung)."""
    with open(log, "a") as out:
        proc = subprocess.Popen(command, stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT,
                                start_new_session=True)
    start = last_change = time.monotonic()
    state = usage(proc.pid)
    while True:
        try:
            code = proc.wait(poll)
        except subprocess.TimeoutExpired:
            code = None
        if code is not None:
            kill_tree(proc)  # anything it left running in its session
            return code, None
        now = time.monotonic()
        seen = usage(proc.pid)
        if seen != state:
            state, last_change = seen, now
        if now - last_change >= idle:
            why = (f"its processes used no CPU time for {now - last_change:.0f} s "
                   f"({(now - start) / 60:.1f} minutes after its start)")
        elif now - start >= limit:
            why = f"it ran {(now - start) / 60:.1f} minutes, its bound"
        else:
            continue
        kill_tree(proc)
        return None, why


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("--name", required=True)
    p.add_argument("--idle", type=float, required=True, help="seconds with no CPU time in the tree")
    p.add_argument("--limit", type=float, required=True, help="seconds of wall time")
    p.add_argument("--poll", type=float, default=5.0, help="seconds between looks at the tree")
    p.add_argument("--log", required=True)
    p.add_argument("--record", required=True, help="file that gets one line a retry")
    p.add_argument("--keep", action="append", default=[], help="folder whose new files a hung step loses")
    p.add_argument("command", nargs=argparse.REMAINDER)
    a = p.parse_args(argv)
    command = a.command[1:] if a.command[:1] == ["--"] else a.command
    if not command or a.idle <= 0 or a.limit <= 0 or a.poll <= 0:
        p.error("a command after --, and positive --idle, --limit and --poll")
    poll = min(a.poll, a.idle / 4)
    folders = a.keep  # a folder the step makes is cleaned as well
    before = snapshot(folders)
    for n in (1, 2):
        code, why = attempt(command, a.log, a.idle, a.limit, poll)
        if why is None:
            return code
        if n == 2:
            say(a.log, f"step {a.name} hung again: {why}; killed. The flow fails.")
            return HUNG_TWICE
        changed = clean(before, folders)
        if changed:
            say(a.log, f"step {a.name} hung: {why}; killed. It changed files of earlier steps "
                       f"({', '.join(changed[:3])}), so it is not run again. The flow fails.")
            return NOT_CLEAN
        with open(a.record, "a") as f:
            f.write(f"{a.name}\n")
        say(a.log, f"step {a.name} hung: {why}; killed, the files it wrote removed, and run once more")
    return HUNG_TWICE  # not reached


if __name__ == "__main__":
    sys.exit(main())
