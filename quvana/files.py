"""Whole-file writes"""

import os
import secrets
from pathlib import Path


def write_text(path, text, check=None):
    """Write text to path through a temporary file in its folder, so no half file is left.

    check, when given, is called with the temporary file before it takes the place of path.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)

    # Create the temporary file with open() rather than mkstemp, which makes it 600,
    # so that the written file gets the umask's mode. It opens inside the try, so that a
    # stop signal just after the open still removes it.
    temporary = path.with_name(f".{path.name}.{secrets.token_hex(6)}")
    try:
        with open(temporary, "x", encoding="utf-8") as stream:
            stream.write(text)
        if check is not None:
            check(temporary)
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise
    return path
