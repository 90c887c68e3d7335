"""Command-line failures"""

import argparse
import signal
import sys
import threading

from quvana import spice

# Signals that end a command with one line
STOP_SIGNALS = (signal.SIGTERM, signal.SIGINT)


class Stopped(BaseException):
    """A stop signal, raised in the main thread so that every cleanup on the way out runs."""

    def __init__(self, number):
        super().__init__(number)
        self.number = number


def _raise_stop(number, frame):
    raise Stopped(number)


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
    """Call main and return its exit status; an OS error, a listed failure or a stop signal ends it with one line."""
    previous = {}
    if threading.current_thread() is threading.main_thread():
        previous = {number: signal.signal(number, _raise_stop) for number in STOP_SIGNALS}
    try:
        return main()
    except (OSError, *failures) as error:
        print(f"{prog}: failed: {describe(error)}", file=sys.stderr, flush=True)
        return 1
    except Stopped as stopped:
        # Ignore a second signal while the ngspice runs of the worker threads are killed
        for number in previous:
            signal.signal(number, signal.SIG_IGN)
        name = spice.signal_name(stopped.number)
        spice.stop(f"{prog} was stopped by {name}")
        print(f"{prog}: stopped by {name}", file=sys.stderr, flush=True)
        return 128 + stopped.number
    finally:
        # Restore the handlers of the caller, whose handler is None where C code set it
        for number, handler in previous.items():
            signal.signal(number, signal.SIG_DFL if handler is None else handler)
