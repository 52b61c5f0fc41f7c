import argparse
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from maads import KIT
from maads.devices import kit_root

DECK = "deck.sp"
LOG = "ngspice.log"
ERROR_LINE = re.compile(
    r"^\s*error\b|^\s*fatal\b|failed!|timestep too small|doanalyses:|simulation interrupted"
    r"|simulation\(s\) aborted|no simulations run",
    re.IGNORECASE)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


class SimulationError(RuntimeError):
    def __init__(self, folder, message):
        super().__init__(f"run {folder}: {message}")
        self.folder = Path(folder)


@dataclass(frozen=True)
class Job:
    folder: Path
    deck: str
    expect: tuple = ()
    seed: int = 1


@dataclass(frozen=True)
class Result:
    folder: Path
    values: dict
    cpu_seconds: float


def default_workers():
    return len(os.sched_getaffinity(0))


def check_workers(count):
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"workers must be a whole number of 1 or more, not {count!r}")
    return count


def worker_count(text):
    try:
        return check_workers(int(text))
    except ValueError:
        raise argparse.ArgumentTypeError(f"must be a whole number of 1 or more, not {text!r}") from None


def add_workers_option(parser):
    parser.add_argument("--workers", type=worker_count, default=default_workers(), metavar="N",
                        help="ngspice runs at once, one thread each (default: the cores this process may use, "
                             f"{default_workers()} here)")


def prepare(job, kit=KIT):
    folder = Path(job.folder)
    spiceinit = kit_root(kit) / "libs.tech" / "ngspice" / ".spiceinit"

    # clear an earlier run's files, so that no stale data file reads as this run's
    if folder.exists():
        if not (folder / ".spiceinit").exists() and any(folder.iterdir()):
            raise SimulationError(folder, "folder holds files that are not a run's; refusing to clear it")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # one thread and a fixed seed, set before ngspice reads the circuit
    (folder / ".spiceinit").write_text(
        spiceinit.read_text() + f"\nset num_threads=1\nset rndseed={int(job.seed)}\n")

    # The kit's mismatch draws ignore rndseed, so seed the circuit too, on the line after the title.
    title, _, body = job.deck.partition("\n")
    (folder / DECK).write_text(f"{title}\n.option seed={int(job.seed)}\n{body}")
    return folder


def parse_values(text, folder, expect=()):
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match:
            continue
        name, raw = match.groups()
        try:
            values[name] = float(raw)
        except ValueError:
            raise SimulationError(folder, f"value line {line.strip()!r} does not hold a number") from None
    missing = [name for name in expect if name not in values]
    if missing:
        raise SimulationError(folder, f"no value printed for {', '.join(missing)}")
    return values


def check_log(text, folder):
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise SimulationError(folder, f"ngspice reported {line.strip()!r}")


def run(job, kit=KIT):
    folder = prepare(job, kit)
    environment = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")

    # reap the child with wait4 so that its own CPU time is known while other workers run
    with open(folder / LOG, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", DECK], cwd=folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)

    text = (folder / LOG).read_text(errors="replace")
    if code != 0:
        raise SimulationError(folder, f"ngspice exit code {code}")
    check_log(text, folder)
    values = parse_values(text, folder, job.expect)
    return Result(folder, values, usage.ru_utime + usage.ru_stime)


def run_all(jobs, workers=None, kit=KIT):
    jobs = list(jobs)
    folders = [Path(job.folder) for job in jobs]
    if len(set(folders)) != len(folders):
        raise ValueError("two jobs share a run folder")
    workers = default_workers() if workers is None else check_workers(workers)
    kit_root(kit)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, job, kit) for job in jobs]
    results, failures = [], []
    for future in futures:
        try:
            results.append(future.result())
        except SimulationError as error:
            failures.append(str(error))

    # report every failed run, and return nothing, so that no missing point reads as a result
    if failures:
        raise SimulationError(os.path.commonpath(folders),
                              f"{len(failures)} of {len(jobs)} runs failed:\n" + "\n".join(failures))
    return results
