# ---------------------------------------------------------------------------
# ngspice.py  One interactive ngspice session over a pipe
# ---------------------------------------------------------------------------

import re
import subprocess

from fantail import MeasurementError

MARK = "@@fantail_done@@"
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class Session:
    """ngspice in pipe mode, so one mismatch draw serves every command."""

    def __init__(self, deck, log):
        self.log = open(log, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.run("set num_threads = 1", "set numdgt = 12", "set wr_singlescale",
                 "set wr_vecnames", "option noinit")

    def run(self, *commands):
        """Send commands; return their output lines, failing on any error."""
        if self.process.poll() is not None:
            raise MeasurementError("ngspice has exited")
        for command in commands:
            self.process.stdin.write(command + "\n")
        self.process.stdin.write(f"echo {MARK}\n")
        self.process.stdin.flush()

        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == MARK:
                break
            lines.append(line.rstrip("\n"))
        else:
            raise MeasurementError("ngspice closed its output before finishing")
        self.log.flush()
        errors = [line for line in lines if re.search(r"\berror\b", line, re.I)
                  or "no convergence" in line.lower() or "timestep too small" in line.lower()]
        if errors:
            raise MeasurementError(f"ngspice: {errors[0].strip()}")
        return lines

    def value(self, expression):
        """One real value, printed at full precision."""
        lines = self.run(f"let fantail_value = {expression}", "print fantail_value")
        for line in reversed(lines):
            match = VALUE.match(line.split("->")[-1])
            if match and match.group(1) == "fantail_value":
                return float(match.group(2))
        raise MeasurementError(f"ngspice printed no value for {expression}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.communicate("quit\n", timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.communicate()
        self.log.close()
        return self.process.returncode
