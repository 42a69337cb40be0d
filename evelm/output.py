import contextlib
import os
import signal
import stat
from pathlib import Path


class WriteError(Exception):
    pass


class Stopped(KeyboardInterrupt):
    """SIGTERM taken as an interrupt, so that every runner ends its ngspice runs as it does on SIGINT."""

    def __init__(self, number):
        super().__init__(number)
        self.number = number


@contextlib.contextmanager
def stop_on_terminate():
    def terminate(number, frame):
        raise Stopped(number)

    before = signal.signal(signal.SIGTERM, terminate)
    try:
        yield
    finally:
        signal.signal(signal.SIGTERM, before)


def interrupted(error):
    """Message and exit code of a run ended by SIGINT or SIGTERM."""
    if isinstance(error, Stopped):
        return "evelm: terminated", 128 + error.number
    return "evelm: interrupted", 128 + signal.SIGINT


def target(path):
    """(where a write to path lands, whether it is written in place): through any symlink to its target, in
    place for a FIFO, a device or anything named under /dev or /proc, and a folder is refused."""
    found = Path(os.path.realpath(path))
    try:
        mode = found.stat().st_mode
    except FileNotFoundError:
        mode = None
    except OSError as error:
        raise WriteError(f"cannot write {path}: {error.strerror or error}") from None
    if mode is not None and stat.S_ISDIR(mode):
        raise WriteError(f"cannot write {path}: it is a folder")
    # /dev/stdout may lead to the regular file of a shell's redirection, which a rename would replace
    system = Path(os.path.abspath(path)).parts[1:2] in (("dev",), ("proc",))
    return found, system or (mode is not None and not stat.S_ISREG(mode))


def write(texts):
    """Write each text of {path: text}. A regular file goes under a temporary name and is renamed only once
    all are written, so a reader never sees half a file, nor one file of the set without the others. A FIFO
    or a device (/dev/stdout, say) cannot be renamed over, so it is written in place once the rest is ready."""
    partials, in_place = {}, {}
    path = None
    try:
        for path, text in texts.items():
            found, special = target(path)
            if special:
                # opened by the name given: /dev/stdout into a pipe resolves to no path that can be opened
                in_place[path] = text
                continue
            found.parent.mkdir(parents=True, exist_ok=True)
            partials[found] = found.with_name(found.name + ".partial")
            if isinstance(text, bytes):
                partials[found].write_bytes(text)
            else:
                partials[found].write_text(text)
        # appended, so that a shell's >> redirection keeps what it holds
        for path, text in in_place.items():
            with open(path, "ab" if isinstance(text, bytes) else "a") as stream:
                stream.write(text)
        for path, partial in partials.items():
            partial.replace(path)
    except OSError as error:
        raise WriteError(f"cannot write {path}: {error.strerror or error}") from None
    finally:
        for partial in partials.values():
            partial.unlink(missing_ok=True)


def writable(folder):
    """Fail unless folder is, or can be made, a folder that takes files."""
    if str(folder) == "-":
        raise WriteError("--out -: standard output takes a single file, and this command writes a folder")
    for place in (folder, *folder.parents):
        if place.exists():
            if not place.is_dir() or not os.access(place, os.W_OK | os.X_OK):
                raise WriteError(f"cannot write to {folder}: {place} is not a writable folder")
            return
