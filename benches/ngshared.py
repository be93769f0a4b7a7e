"""ngspice as a shared library."""
import ctypes
import ctypes.util
import os

import numpy as np


class NgError(RuntimeError):
    pass


class _VecInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int),
                ("v_flags", ctypes.c_short), ("v_realdata", ctypes.POINTER(ctypes.c_double)),
                ("v_compdata", ctypes.c_void_p), ("v_length", ctypes.c_int)]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_Exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)
_BgRun = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

BAD = ("error", "failed", "timestep too small", "singular matrix", "no such vector")


class Ngspice:
    """One libngspice instance (one a process: the library is not reentrant)."""

    def __init__(self, workdir):
        # Open the log first: ngspice prints during ngSpice_Init.
        self.workdir = str(workdir)
        os.chdir(self.workdir)
        self.logfile = open(os.path.join(self.workdir, "ngspice.log"), "w")
        path = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        self.lib = ctypes.CDLL(path)
        self.log = []
        self.exited = None
        self._cb = (_SendChar(self._print), _SendStat(lambda s, i, p: 0),
                    _Exit(self._exit), _BgRun(lambda r, i, p: 0))
        self.lib.ngSpice_Init(self._cb[0], self._cb[1], self._cb[2], None, None, self._cb[3],
                              None)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VecInfo)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]

    def _print(self, text, ident, user):
        s = text.decode(errors="replace")
        s = s[7:] if s.startswith(("stdout ", "stderr ")) else s
        self.log.append(s)
        if "IKR too small" not in s:
            self.logfile.write(s + "\n")
            self.logfile.flush()
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def cmd(self, command, check=True):
        self.logfile.write(f"> {command}\n")
        self.logfile.flush()
        mark = len(self.log)
        rc = self.lib.ngSpice_Command(command.encode())
        new = self.log[mark:]
        bad = [ln for ln in new
               if any(b in ln.lower() for b in BAD) and "ikr too small" not in ln.lower()
               and "gmin stepping failed" not in ln.lower()
               and "source stepping failed" not in ln.lower()]
        if check and (rc != 0 or bad or self.exited is not None):
            raise NgError(f"ngspice '{command}': {'; '.join(bad[:4]) or rc}")
        return new

    def vec(self, name):
        p = self.lib.ngGet_Vec_Info(name.encode())
        if not p or not p.contents.v_realdata or p.contents.v_length < 1:
            raise NgError(f"no vector {name}")
        n = p.contents.v_length
        return np.ctypeslib.as_array(p.contents.v_realdata, shape=(n,)).copy()
