# Long-lived ngspice sessions

import math
import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

SPICEINIT = [
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
]

KEEP = {"deck.sp", ".spiceinit", "load.log", "eval.log"}

ERROR = re.compile(
    r"^\s*(error\b|fatal\b)|error:|failed!|no such command|simulation\(s\) aborted|"
    r"timestep too small|undefined parameter|unable to open|cannot open|could not find|"
    r"is not available|too (few|many) parameters|is not a valid|unknown (subckt|model)",
    re.IGNORECASE,
)
PROMPT = re.compile(r"^ngspice \d+ -> ")
PRINTED = re.compile(r"^\s*([A-Za-z_@][\w.()\[\]#:@]*)\s*=\s*(\S+)")


class SimulationError(RuntimeError):
    pass


def find_errors(text):
    lines = (PROMPT.sub("", line) for line in text.splitlines())
    return [line.strip() for line in lines if ERROR.search(line)]


def parse_number(text):
    parts = text.split(",")
    if len(parts) > 2:
        raise ValueError(text)
    numbers = [float(part) for part in parts]
    if not all(math.isfinite(number) for number in numbers):
        raise ValueError(text)
    return numbers[0] if len(numbers) == 1 else complex(numbers[0], numbers[1])


def parse_printed(text):
    """Return {name in lower case: last value} of the `name = value` lines, raising on a garbled value."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(PROMPT.sub("", line))
        if not match:
            continue
        try:
            found[match[1].lower()] = parse_number(match[2])
        except ValueError:
            raise SimulationError(f"garbled result line: {line.strip()!r}") from None
    return found


class Session:
    """One ngspice process in pipe mode that holds one deck for the whole run."""

    def __init__(self, folder, deck, label):
        self.folder = Path(folder)
        self.deck = deck
        self.label = label
        self.process = None
        self.batch = 0
        self.starts = 0
        self.lock = threading.Lock()

    def alive(self):
        return self.process is not None and self.process.poll() is None

    def start(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        (self.folder / "deck.sp").write_text(self.deck)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))

        # Line-buffer stdout so that error messages on stderr land in order
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", "deck.sp"],
            cwd=self.folder,
            env=environment,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            bufsize=0,
        )
        self.starts += 1
        text = self.exchange([])
        (self.folder / "load.log").write_text(text)
        errors = find_errors(text)
        if errors:
            self.stop()
            raise SimulationError(f"{self.label}: deck did not load: {errors[0]}")

    def exchange(self, commands):
        """Send commands and return everything ngspice printed up to a closing marker."""
        self.batch += 1
        marker = f"batch-{self.batch}-done"
        try:
            for command in [*commands, f"echo {marker}"]:
                self.process.stdin.write(f"{command}\n".encode())
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            code = self.forget()
            raise SimulationError(f"{self.label}: ngspice is not running (exit code {code})") from None

        # Read raw chunks, since a question to the user ends without a newline
        text, answered = "", 0
        while True:
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                code = self.forget()
                detail = (find_errors(text) or [text[-300:].strip()])[0]
                raise SimulationError(f"{self.label}: ngspice exited (code {code}): {detail}")
            text += chunk.decode(errors="replace")
            end = f"\n{text}".find(f"\n{marker}\n")
            if end >= 0:
                return text[:end]

            # Answer no when a numparam error asks whether to run anyway, so that ngspice quits
            if text.count("y/n ?") > answered:
                answered = text.count("y/n ?")
                try:
                    self.process.stdin.write(b"n\n")
                    self.process.stdin.flush()
                except (BrokenPipeError, OSError):
                    pass

    def clear(self):
        for path in self.folder.iterdir():
            if path.is_file() and path.name not in KEEP:
                path.unlink()

    def evaluate(self, alterations, commands):
        """Apply alterparam lines, reset, run the commands; return (log text, printed values)."""
        with self.lock:
            # Report a session that died while idle, then start afresh on the next call
            if self.process is not None and not self.alive():
                code = self.forget()
                raise SimulationError(f"{self.label}: ngspice died since the last evaluation (code {code})")
            if self.process is None:
                self.start()

            # Remove the previous results so that a skipped write can never be read again
            self.clear()

            batch = ["destroy all", *alterations, "reset", *commands]
            text = self.exchange(batch)
            (self.folder / "eval.log").write_text(text)
            errors = find_errors(text)
            if errors:
                raise SimulationError(f"{self.label}: {errors[0]}")
            return text, parse_printed(text)

    def stop(self):
        if self.process is None:
            return
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass

            # Kill a session that ignores quit, since a stuck one would hold the run open
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
        self.forget()

    def forget(self):
        """Close the pipes of a finished process and return its exit code."""
        code = self.process.wait()
        for stream in (self.process.stdin, self.process.stdout):
            try:
                stream.close()
            except (BrokenPipeError, OSError):
                pass
        self.process = None
        return code


class Pool:
    """Sessions by corner name, run side by side by a fixed number of worker threads."""

    def __init__(self, folder, decks, workers=None):
        self.folder = Path(folder)
        self.sessions = {name: Session(self.folder / name, deck, name) for name, deck in decks.items()}
        self.workers = workers or os.cpu_count() or 1
        self.executor = ThreadPoolExecutor(max_workers=self.workers)

    def map(self, names, task):
        """Run task(session) for every named corner; return {name: result or the exception raised}."""
        futures = {name: self.executor.submit(task, self.sessions[name]) for name in names}
        results = {}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except Exception as error:
                results[name] = error
        return results

    def close(self):
        self.executor.shutdown(wait=True)
        for session in self.sessions.values():
            session.stop()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
