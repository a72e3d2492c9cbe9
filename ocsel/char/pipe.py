"""One ngspice process kept loaded across many analyses, driven over a pipe.

Bisection (setup, hold, minimum pulse width) decides the next stimulus in
Python, so a batch `.control` block cannot hold it.  `ngspice -p deck.sp`
(pipe mode) loads the models and the circuit once and then reads commands
from stdin: each call sends `alter`s, a `tran` and `meas`es, then `echo` of a
sentinel, and reads stdout up to the sentinel.  The process runs in its own
run directory with the same `.spiceinit` as the batch runs (num_threads=1:
ngspice's OpenMP default of 2 threads oversubscribes parallel processes).
The whole exchange is logged to <rundir>/<name>.log.

Every analysis is bounded by counts, never by the clock: `stop after
MAX_POINTS` ends a runaway transient (AnalysisFailed).  HANG_GUARD_S, far above
any real command, only catches a hung process: NgspiceHang, never retried.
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
    """ngspice reported a failed analysis: timestep too small, or the analysis
    reached its count limit (MAX_POINTS accepted time points, `stop after`)."""


class NgspiceHang(RuntimeError):
    """ngspice gave no answer within HANG_GUARD_S.  Every analysis is bounded by
    counts (MAX_POINTS time points; ngspice's own itl1/itl4 iteration limits and
    timestep floor), so this is a broken tool or machine, not a hard stimulus:
    the process is killed and the error is never retried."""


# An analysis that takes more accepted time points than this is a runaway (the
# step shrinking towards ngspice's floor without failing): `stop after` ends it
# and it fails as AnalysisFailed, which a probe retries with another max step
# (sequential.PROBE_STEPS).  The longest real probes (LSDL hold_falling, 778 ns at a
# 25 ps max step) take 31,177 points: the limit is ten times that.
MAX_POINTS = 300_000
# Hang guard only, never a retry: the longest real command measured (make
# libcheck; a --quick characterisation of dfxtp_1, lsdlinvm_1 and lsdlinvk_1 at
# all corners, 3 jobs) took 4.0 s.
HANG_GUARD_S = 600


class NgPipe:
    def __init__(self, deck: str, rundir: str, name: str = "deck", ngspice: str = "ngspice",
                 max_points: int = MAX_POINTS, hang_guard_s: float = HANG_GUARD_S):
        os.makedirs(rundir, exist_ok=True)
        _write_if_changed(os.path.join(rundir, ".spiceinit"), spice.spiceinit_text())
        with open(os.path.join(rundir, f"{name}.sp"), "w") as f:
            f.write(deck)
        self.rundir, self.name, self.ngspice = rundir, name, ngspice
        self.max_points, self.hang_guard_s = max_points, hang_guard_s
        self.logf = open(os.path.join(rundir, f"{name}.log"), "w")
        self.n = 0
        self._start()

    def _start(self):
        self.p = subprocess.Popen([self.ngspice, "-p", f"{self.name}.sp"], cwd=self.rundir,
                                  stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.q = queue.Queue()
        threading.Thread(target=self._reader, args=(self.p.stdout, self.q), daemon=True).start()
        # belt and braces: .spiceinit already sets it before the circuit is loaded;
        # the breakpoint holds for every later analysis of this process
        self.cmd(f"set num_threads=1\nstop after {self.max_points}")

    @staticmethod
    def _reader(stream, q):
        for ln in stream:
            q.put(ln)
        q.put(None)

    def _kill(self):
        if self.p.poll() is None:
            self.p.kill()
        self.p.wait()

    def cmd(self, text: str) -> str:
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
        deadline = time.monotonic() + self.hang_guard_s     # a hang guard, never a retry
        while True:
            try:
                ln = self.q.get(timeout=max(0.0, deadline - time.monotonic()))
            except queue.Empty:
                self.logf.write("".join(out) + f"\n#### no answer in {self.hang_guard_s} s: "
                                "killed (hang guard)\n")
                self.logf.flush()
                self._kill()
                raise NgspiceHang(f"ngspice in {self.rundir}: no answer in {self.hang_guard_s} s "
                                  f"on command {self.n} (killed; not retried): see "
                                  f"{self.name}.log") from None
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
        if "condition met: stop" in low:
            raise AnalysisFailed(f"ngspice in {self.rundir}: analysis stopped at its limit of "
                                 f"{self.max_points} time points:\n" + "".join(out[-15:]))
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
