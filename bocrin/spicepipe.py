"""An ngspice session in pipe mode, for benches that choose their next analysis from the last.

A circuit is loaded once and analysed many times: each command is followed by an echo of a
marker line, and everything that ngspice prints up to the marker is that command's output.
"""

import re
import subprocess
from pathlib import Path

MARKER = "@@ bocrin end of command @@"

# lines that void a command: ngspice's own errors, unknown commands and vectors, and an analysis
# that gave up
FAILURE = re.compile(
    r"^\s*(error\b|.*no such command|.*is not available|warning from checkvalid"
    r"|.*singular matrix|.*iteration limit reached|.*simulation\(s\) aborted)",
    re.IGNORECASE)

# a printed value: "name = number"
VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class SpiceError(RuntimeError):
    pass


class Session:
    """ngspice -p on one deck, in the folder that holds it."""

    def __init__(self, deck, log):
        deck = Path(deck)
        self.log = open(log, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck.name], cwd=deck.parent, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        try:
            self.command("echo loaded")
        except SpiceError:
            self.process.kill()
            self.close()
            raise

    def command(self, text):
        """Run one command; return its output lines, failing on any line that voids it."""
        if self.process.poll() is not None:
            raise SpiceError(f"ngspice exited with {self.process.returncode} before '{text}'")
        try:
            self.process.stdin.write(f"{text}\necho {MARKER}\n")
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise SpiceError(f"ngspice closed its input before '{text}'") from error
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.process.wait()
                raise SpiceError(f"ngspice exited with {self.process.returncode} during '{text}'")
            line = line.rstrip("\n")
            self.log.write(line + "\n")
            if line.strip() == MARKER:
                break
            lines.append(line)
        for line in lines:
            if FAILURE.match(line):
                raise SpiceError(f"'{text}': {line.strip()}")
        return lines

    def printed(self, text):
        """Run a print command; return every "name = number" line of its output as a float, by
        name in lower case."""
        found = {}
        for line in self.command(text):
            match = VALUE.match(line)
            if match:
                try:
                    found[match.group(1).lower()] = float(match.group(2))
                except ValueError as error:
                    raise SpiceError(f"unreadable value in '{line.strip()}'") from error
        return found

    def close(self):
        """Quit ngspice and return its exit status."""
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()
        return self.process.returncode

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
