"""ngspice runs on a fixed number of workers, one run folder and one thread each."""

import queue
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from .. import ngspice
from . import CharError

BENCHES = Path(__file__).resolve().parent.parent.parent / "benches" / "char"
NETLIST = "cell.spice"


@dataclass(frozen=True)
class Run:
    """One ngspice run: the bench, its values and the names it prints."""

    label: str
    bench: str
    values: dict
    names: tuple[str, ...]


class Workers:
    def __init__(self, folder: Path, count: int, command: str = "ngspice"):
        if count < 1:
            raise CharError(f"worker count {count} is below 1")
        self.folder = Path(folder)
        self.count = count
        self.command = command
        self.free = queue.Queue()
        for number in range(count):
            self.free.put(self.folder / f"worker{number}")
        self.lock = threading.Lock()
        self.stopped = threading.Event()
        self.runs = 0
        self.seconds = {}
        self.counts = {}

    def simulate(self, run: Run, netlist: str) -> dict[str, float]:
        if self.stopped.is_set():
            raise Stopped()
        folder = self.free.get()
        started = time.monotonic()
        try:
            values = ngspice.run(folder, BENCHES / run.bench, run.values, run.names,
                                 {NETLIST: netlist}, self.command)
        except ngspice.NgspiceError as error:
            raise CharError(f"{run.label}: {error}") from None
        finally:
            self.free.put(folder)
        with self.lock:
            self.runs += 1
            owner = run.label.split(",")[0]
            self.counts[owner] = self.counts.get(owner, 0) + 1
            title = run.values.get("TITLE", run.bench)
            self.seconds[title] = self.seconds.get(title, 0.0) + time.monotonic() - started
        return values

    def map(self, tasks, finished=None):
        """Call every task with this pool and return the results in order; the first failure stops all.

        finished(position) is called as each task ends, in the calling thread."""
        with ThreadPoolExecutor(self.count) as pool:
            futures = {pool.submit(task, self): position for position, task in enumerate(tasks)}
            failure = None
            for future in as_completed(futures):
                if future.cancelled():
                    continue
                error = future.exception()
                if error is not None and not isinstance(error, Stopped):
                    failure = failure or error
                    self.stopped.set()
                    for other in futures:
                        other.cancel()
                elif error is None and finished is not None and failure is None:
                    finished(futures[future])
        if failure is not None:
            raise failure
        results = [None] * len(tasks)
        for future, position in futures.items():
            results[position] = future.result()
        return results


class Stopped(Exception):
    """A run refused after another task failed."""
