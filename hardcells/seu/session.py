import os
import re
import shutil
import subprocess
from pathlib import Path

SPICEINIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
MARK = "@@hardcells@@"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s+=\s+(\S+)")
# ngspice goes on after a malformed line or a failed measure with no more than a message.
TROUBLE = re.compile(r"(?i)error|warning|timestep too small|aborted|singular matrix|failed|no such vector|unknown")


class SimulationError(Exception):
    pass


class Session:
    """One ngspice process in pipe mode on one deck, in its own folder, driven a command list at a time."""

    def __init__(self, folder, deck):
        self.folder = Path(folder)
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        if not SPICEINIT.exists():
            raise SimulationError(f"the kit's ngspice settings are missing: {SPICEINIT}")
        shutil.copy(SPICEINIT, self.folder / ".spiceinit")
        (self.folder / "deck.sp").write_text(deck)
        self.log = open(self.folder / "ngspice.log", "w")
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=self.folder, env=environment, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.runs = 0
        self.command(["set num_threads=1"])

    def command(self, lines):
        """{name: value} of every 'name = value' line that the commands printed."""
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {MARK}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SimulationError(f"ngspice has stopped; see {self.folder / 'ngspice.log'}") from None
        values, text = {}, []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == MARK:
                break
            text.append(line)
        else:
            self.log.flush()
            raise SimulationError(f"ngspice ended before the command list did; see {self.folder / 'ngspice.log'}")
        trouble = [line.strip() for line in text if TROUBLE.search(line) and not line.lstrip().startswith("ngspice ")]
        if trouble:
            self.log.flush()
            raise SimulationError(f"ngspice in {self.folder}: {trouble[0]}")
        for line in text:
            match = VALUE.match(line)
            if match:
                try:
                    values[match[1].lower()] = float(match[2])
                except ValueError:
                    raise SimulationError(f"ngspice in {self.folder}: cannot read {line.strip()!r}") from None
        self.runs += sum(line.split()[0] == "tran" for line in lines if line.strip())
        return values

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            self.process.wait()
        self.log.close()
