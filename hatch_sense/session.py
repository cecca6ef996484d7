"""ngspice session"""

import ctypes
import ctypes.util
import os
import pathlib
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters|could not find|"
                   r"measure .*failed|^\s*meas\s.*\bfailed!|is not a valid", re.I)


class SimulationError(RuntimeError):
    pass


def values(lines):
    """Map 'name = number' lines to {name: float}, last one winning."""
    found = {}
    for line in lines:
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def errors(lines):
    return [line.strip() for line in lines if ERROR.search(line)]


class Session:
    """One libngspice instance in this process, holding one deck.

    Only bench sources are changed between runs (alter, alterparam and reset),
    so every run sees the mismatch sample drawn when the deck was loaded.
    """

    _library = None

    def __init__(self, deck_path, log_path=None):
        self.lines = []
        self.exited = None
        self.log = open(log_path, "a") if log_path else None
        library = self._load()
        callback = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        on_exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
        self._callbacks = (callback(self._print), callback(lambda *_: 0), on_exit(self._exit))
        if library.ngSpice_Init(*self._callbacks, None, None, None, None) != 0:
            raise SimulationError("libngspice did not start")
        self._start_up()
        self.command(f"source {deck_path}")

    def _start_up(self):
        """Run the start-up file that batch ngspice would read; the library reads only the one in the working folder."""
        if pathlib.Path(".spiceinit").exists():
            return
        folder = os.environ.get("SPICE_USERINIT_DIR")
        path = pathlib.Path(folder or os.environ.get("HOME") or "/nonexistent") / ".spiceinit"
        if not path.exists():
            return
        for line in path.read_text().splitlines():
            if line.strip() and not line.lstrip().startswith("*"):
                self.command(line.strip())

    @classmethod
    def _load(cls):
        if cls._library is None:
            name = ctypes.util.find_library("ngspice") or "libngspice.so"
            try:
                cls._library = ctypes.CDLL(name)
            except OSError as error:
                raise SimulationError(f"libngspice not found: {error}") from None
            cls._library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        return cls._library

    def _print(self, text, _identifier, _user):
        line = text.decode(errors="replace")
        line = re.sub(r"^(stdout|stderr) ?", "", line)
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _exit(self, status, _unload, _quit, _identifier, _user):
        self.exited = status
        return 0

    def command(self, text):
        """Run one ngspice command and return the lines it printed; any error raises."""
        start = len(self.lines)
        self._library.ngSpice_Command(text.encode())
        printed = self.lines[start:]
        if self.exited is not None:
            raise SimulationError(f"ngspice exited ({self.exited}) during '{text}'")
        if found := errors(printed):
            raise SimulationError(f"ngspice failed on '{text}': {found[0]}")
        return printed

    def run(self, *commands):
        """Run commands in turn and return the values they printed."""
        printed = []
        for text in commands:
            printed += self.command(text)
        return values(printed)

    def close(self):
        if self.log:
            self.log.close()
            self.log = None
