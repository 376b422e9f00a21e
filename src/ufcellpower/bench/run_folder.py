import fcntl
import os
import shutil
from contextlib import contextmanager
from pathlib import Path

from ..errors import BusyError


def lock_path(folder):
    folder = Path(folder)
    return folder.parent / f"{folder.name}.lock"


@contextmanager
def claim(folder):
    # The lock is a flock on a file beside the folder. The kernel drops it however the process ends, so
    # no stale lock is left to clear by hand.
    folder = Path(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    lock = lock_path(folder)
    handle = open(lock, "a+")
    try:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.seek(0)
            holder = handle.read().strip() or "another process"
            raise BusyError(f"run folder {folder} is in use by {holder}; "
                            "wait for that run to end, nothing was changed") from None
        handle.seek(0)
        handle.truncate()
        handle.write(f"process {os.getpid()}\n")
        handle.flush()
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        yield folder
    finally:
        handle.close()
