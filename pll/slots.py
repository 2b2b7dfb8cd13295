import fcntl
import os
import re
import threading
import time
from contextlib import contextmanager
from pathlib import Path

POLL = 0.2
TICKET = re.compile(r"wait-(\d{3})-(\d{20})-\d+-\d+$")


def slot_folder():
    return Path(os.environ.get("PLL_SLOT_DIR", "/tmp/pll-ngspice-slots"))


def slot_count():
    """Slots for ngspice runs on this machine: PLL_SLOTS, else the cores this process may use."""
    text = os.environ.get("PLL_SLOTS")
    if text is None:
        return len(os.sched_getaffinity(0))
    try:
        count = int(text)
    except ValueError:
        raise ValueError(f"PLL_SLOTS={text!r} is not a whole number") from None
    if count < 1:
        raise ValueError(f"PLL_SLOTS={count} leaves no slot")
    return count


def priority_of_environment():
    """PLL_PRIORITY, 0 to 999, lower first; 500 when unset."""
    text = os.environ.get("PLL_PRIORITY", "500")
    try:
        priority = int(text)
    except ValueError:
        raise ValueError(f"PLL_PRIORITY={text!r} is not a whole number") from None
    if not 0 <= priority <= 999:
        raise ValueError(f"PLL_PRIORITY={priority} is outside 0 to 999")
    return priority


def _alive(path):
    """Whether the ticket's writer still holds it. A ticket left by a process that died is removed."""
    try:
        handle = open(path, "a")
    except FileNotFoundError:
        return False
    with handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        path.unlink(missing_ok=True)
        fcntl.flock(handle, fcntl.LOCK_UN)
        return False


def first_in_line(folder, ticket):
    """True when no live ticket sorts before this one (lower priority number, then earlier)."""
    for other in sorted(path for path in folder.iterdir() if TICKET.match(path.name)):
        if other.name >= ticket.name:
            return True
        if _alive(other):
            return False
    return True


@contextmanager
def slot(priority=None, folder=None, count=None):
    """Hold one of `count` machine-wide slots while the block runs. Waiters are served by priority, then in
    the order they came; a slot or ticket of a process that died is freed by the kernel's lock."""
    priority = priority_of_environment() if priority is None else priority
    folder = slot_folder() if folder is None else Path(folder)
    count = slot_count() if count is None else count
    folder.mkdir(parents=True, exist_ok=True)

    ticket = folder / f"wait-{priority:03d}-{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
    marker = open(ticket, "w")
    fcntl.flock(marker, fcntl.LOCK_EX)
    held = None
    try:
        while held is None:
            if first_in_line(folder, ticket):
                for number in range(count):
                    handle = open(folder / f"slot-{number}", "a")
                    try:
                        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        handle.close()
                        continue
                    held = handle
                    break
            if held is None:
                time.sleep(POLL)
    finally:
        ticket.unlink(missing_ok=True)
        marker.close()
    try:
        yield
    finally:
        fcntl.flock(held, fcntl.LOCK_UN)
        held.close()
