import sys
import time

TERMINAL_SECONDS = 2.0
LOG_SECONDS = 10.0


class Progress:
    """Points simulated of points planned, per corner, shown at most every few seconds."""

    def __init__(self, stream=None, every=None, clock=time.monotonic):
        self.stream = stream or sys.stdout
        self.terminal = self.stream.isatty()
        self.every = every if every is not None else (TERMINAL_SECONDS if self.terminal else LOG_SECONDS)
        self.clock = clock
        self.counts = {}
        self.shown = clock()
        self.open_line = False

    def plan(self, group, count):
        self.counts.setdefault(group or "other", [0, 0])[1] += count

    def finish(self, group, count):
        self.counts.setdefault(group or "other", [0, 0])[0] += count
        if self.clock() - self.shown >= self.every:
            self.show()

    def text(self):
        parts = [f"{group} {done}/{planned}" for group, (done, planned) in self.counts.items()]
        return "progress: " + ", ".join(parts) + " points simulated"

    def show(self):
        self.shown = self.clock()
        if not self.counts:
            return
        if self.terminal:
            self.stream.write("\r" + self.text() + "\033[K")
            self.open_line = True
        else:
            self.stream.write(self.text() + "\n")
        self.stream.flush()

    def close(self):
        """End a terminal's progress line before other output follows."""
        if self.open_line:
            self.stream.write("\n")
            self.stream.flush()
            self.open_line = False
