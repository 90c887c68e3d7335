"""Command-line failures"""

import argparse
import sys


def describe(error):
    """One line naming the file and the fault of an error."""
    if isinstance(error, OSError) and error.filename is not None:
        fault = error.strerror or type(error).__name__
        target = f" -> {error.filename2}" if error.filename2 is not None else ""
        return f"{error.filename}{target}: {fault}"
    lines = [line.strip() for line in str(error).splitlines() if line.strip()]
    return "; ".join(lines) or type(error).__name__


def positive_count(text):
    """An argparse type for worker and core counts."""
    if not text.strip().isdigit() or int(text) < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a positive count")
    return int(text)


def run(prog, main, failures=()):
    """Call main and return its exit status; an OS error or a listed failure ends it with one line."""
    try:
        return main()
    except (OSError, *failures) as error:
        print(f"{prog}: failed: {describe(error)}", file=sys.stderr, flush=True)
        return 1
