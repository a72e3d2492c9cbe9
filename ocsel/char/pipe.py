"""One ngspice process kept loaded across many analyses, driven over a pipe.

Bisection (setup, hold, minimum pulse width) decides the next stimulus in
Python, so a batch `.control` block cannot hold it.  `ngspice -p deck.sp`
(pipe mode) loads the models and the circuit once and then reads commands
from stdin: each call sends `alter`s, a `tran` and `meas`es, then `echo` of a
sentinel, and reads stdout up to the sentinel.  The process runs in its own
run directory with the same `.spiceinit` as the batch runs (num_threads=1:
ngspice's OpenMP default of 2 threads oversubscribes parallel processes).
The whole exchange is logged to <rundir>/<name>.log.
"""
from __future__ import annotations

import os
import queue
import subprocess
import threading
import time

from .. import spice


def _write_if_changed(path: str, text: str):
    if os.path.exists(path):
        with open(path) as f:
            if f.read() == text:
                return
    tmp = f"{path}.{os.getpid()}.tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, path)


class AnalysisFailed(RuntimeError):
    """ngspice reported a failed analysis (e.g. timestep too small), or took longer
    than the command timeout (it was then killed and restarted)."""


CMD_TIMEOUT_S = 120     # one probe takes 0.1-3 s; ngspice has been seen to spin forever


class NgPipe:
    def __init__(self, deck: str, rundir: str, name: str = "deck", ngspice: str = "ngspice"):
        os.makedirs(rundir, exist_ok=True)
        _write_if_changed(os.path.join(rundir, ".spiceinit"), spice.spiceinit_text())
        with open(os.path.join(rundir, f"{name}.sp"), "w") as f:
            f.write(deck)
        self.rundir, self.name, self.ngspice = rundir, name, ngspice
        self.logf = open(os.path.join(rundir, f"{name}.log"), "w")
        self.n = 0
        self.restarts = 0
        self._start()

    def _start(self):
        self.p = subprocess.Popen([self.ngspice, "-p", f"{self.name}.sp"], cwd=self.rundir,
                                  stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.q = queue.Queue()
        threading.Thread(target=self._reader, args=(self.p.stdout, self.q), daemon=True).start()
        # belt and braces: .spiceinit already sets it before the circuit is loaded
        self.cmd("set num_threads=1")

    @staticmethod
    def _reader(stream, q):
        for ln in stream:
            q.put(ln)
        q.put(None)

    def _kill(self):
        if self.p.poll() is None:
            self.p.kill()
        self.p.wait()

    def cmd(self, text: str, timeout: float = CMD_TIMEOUT_S) -> str:
        """Send command lines; return what ngspice printed for them."""
        self.n += 1
        tag = f"@@ocsel_done_{self.n}"
        self.logf.write(f"#### >>> {self.n}\n{text}\n#### <<<\n")
        self.logf.flush()
        try:
            self.p.stdin.write(text.rstrip("\n") + f"\necho {tag}\n")
            self.p.stdin.flush()
        except BrokenPipeError:
            raise RuntimeError(f"ngspice in {self.rundir} has exited; see its log") from None
        out = []
        deadline = time.monotonic() + timeout
        while True:
            try:
                ln = self.q.get(timeout=max(0.0, deadline - time.monotonic()))
            except queue.Empty:
                self.logf.write("".join(out) + f"\n#### no answer in {timeout} s: killed, "
                                "restarted\n")
                self.logf.flush()
                self._kill()
                self.restarts += 1
                self._start()
                raise AnalysisFailed(f"ngspice in {self.rundir}: no answer in {timeout} s "
                                     "(killed and restarted)") from None
            if ln is None:
                self.logf.write("".join(out))
                self.logf.flush()
                raise RuntimeError(f"ngspice in {self.rundir} ended unexpectedly:\n"
                                   + "".join(out[-15:]))
            if ln.strip() == tag:
                break
            out.append(ln)
        text_out = "".join(out)
        self.logf.write(text_out)
        self.logf.flush()
        low = text_out.lower()
        if "simulation interrupted" in low or "timestep too small" in low:
            raise AnalysisFailed(f"ngspice in {self.rundir}: analysis failed:\n"
                                 + "".join(out[-15:]))
        return text_out

    def close(self):
        if self.p.poll() is None:
            try:
                self.p.stdin.write("quit\n")
                self.p.stdin.flush()
                self.p.stdin.close()
            except BrokenPipeError:
                pass
            try:
                self.p.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self._kill()
        self.logf.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
