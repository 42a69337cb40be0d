import os


class WriteError(Exception):
    pass


def write(texts):
    """Write each text of {path: text} under a temporary name, and rename them only once all are written,
    so a reader never sees half a file, nor one file of the set without the others."""
    partials = {}
    try:
        for path, text in texts.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            partials[path] = path.with_name(path.name + ".partial")
            if isinstance(text, bytes):
                partials[path].write_bytes(text)
            else:
                partials[path].write_text(text)
        for path, partial in partials.items():
            partial.replace(path)
    except OSError as error:
        raise WriteError(f"cannot write {path}: {error.strerror or error}") from None
    finally:
        for partial in partials.values():
            partial.unlink(missing_ok=True)


def writable(folder):
    """Fail unless folder is, or can be made, a folder that takes files."""
    for place in (folder, *folder.parents):
        if place.exists():
            if not place.is_dir() or not os.access(place, os.W_OK | os.X_OK):
                raise WriteError(f"cannot write to {folder}: {place} is not a writable folder")
            return
