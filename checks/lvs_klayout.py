import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("signoff/dependence_sensor.toml")
OUT = Path("build/lvs_klayout")
DECK = Path("ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py")
MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}

# A cell takes about five seconds. The limit only stops a hung deck and is no measure of speed.
TIMEOUT_S = 600

MATCH = "INFO : Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"
LOG_LINE = re.compile(r"\d{4}-\d\d-\d\d \d\d:\d\d:\d\d [+-]\d{4}: Memory Usage \(\d+K\) : (.*)")
CROSS_REFERENCE = re.compile(r" X\((\S+) (\S+) (\S+)")
PARAMETER = re.compile(r"[A-Za-z_]\w*=\S+")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class Fault(Exception):
    pass


def text(value, what):
    if not isinstance(value, str) or not value:
        raise Fault(f"{what} {value!r} is not a name or path")
    return value


def cells(config, waiting=None):
    try:
        with open(config, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise Fault(f"configuration {config} cannot be read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise Fault(f"configuration {config} is not TOML: {error}") from None

    found = []
    library = table.get("library")
    if library is not None:
        if not isinstance(library, dict):
            raise Fault(f"[library] of {config} is not a table")
        for key in ("cells", "layout", "schematic"):
            if key not in library:
                raise Fault(f"[library] of {config} has no {key}")
        for key in ("layout", "schematic"):
            if "{cell}" not in text(library[key], f"[library] {key} of {config}"):
                raise Fault(f"[library] {key} pattern {library[key]!r} of {config} has no {{cell}}")
        if not isinstance(library["cells"], list):
            raise Fault(f"[library] cells of {config} is not a list")
        layout, schematic = library["layout"], library["schematic"]
        for name in library["cells"]:
            name = text(name, f"[library] cell of {config}")
            found.append((name, Path(layout.replace("{cell}", name)), Path(schematic.replace("{cell}", name))))
    entries = table.get("cell", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise Fault(f"[[cell]] of {config} is not a list of tables")
    for entry in entries:
        for key in ("name", "layout", "schematic"):
            if key not in entry:
                raise Fault(f"[[cell]] {entry.get('name', '?')} of {config} has no {key}")

        # sign-off only notes a block whose layout is the empty string, and so does this check
        if entry["layout"] == "" and waiting is not None:
            text(entry["schematic"], f"[[cell]] schematic of {config}")
            waiting.append(text(entry["name"], f"[[cell]] name of {config}"))
            continue
        for key in ("name", "layout", "schematic"):
            text(entry[key], f"[[cell]] {key} of {config}")
        found.append((entry["name"], Path(entry["layout"]), Path(entry["schematic"])))

    if not found:
        raise Fault(f"configuration {config} lists no cell")

    # each name becomes a run folder and the deck's top cell
    for name, _, _ in found:
        if not NAME.fullmatch(name):
            raise Fault(f"cell name {name!r} of {config} is not a plain name of letters, digits and underscores")
    names = [name for name, _, _ in found]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise Fault(f"configuration {config} lists {', '.join(twice)} more than once")
    return found


def m_card(words, where):
    garbled = [word for word in words[6:] if not PARAMETER.fullmatch(word)]
    if garbled:
        raise Fault(f"{where} has parameters {' '.join(garbled)} that are not name=value")

    # The deck purges a device with all terminals on one net from the layout side only, so such a device is left
    # out of the schematic too. Magic and Netgen LVS in sign-off still compare it.
    if len({node.lower() for node in words[1:5]}) == 1:
        return f"* {words[0]} left out, all its terminals are on {words[1]}"
    return " ".join(["M" + words[0][1:]] + words[1:])


def inlined(text, source, folder, chain=()):
    # each line with the file and line number it comes from, with every included file in its place
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        where = f"{source} line {number}"
        if not words or words[0].lower() not in (".include", ".inc"):
            lines.append((line, where))
            continue
        if len(words) != 2:
            raise Fault(f"{where} is not an .include of one file: {line.strip()}")
        path = Path(folder) / words[1].strip("\"'")
        if path.resolve() in chain:
            raise Fault(f"{where} includes {path}, which includes itself")
        try:
            included = path.read_text()
        except OSError as error:
            raise Fault(f"{where} includes {path}, which cannot be read: {error.strerror}") from None
        lines.append((f"* {line.strip()} inlined", where))
        lines += inlined(included, str(path), path.parent, chain + (path.resolve(),))
    return lines


def subcircuits(lines):
    ports = {}
    for line, where in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise Fault(f"{where} names no subcircuit")
            name = words[1].lower()
            if name in ports:
                raise Fault(f"{where} defines {words[1]} a second time")
            ports[name] = len([word for word in words[2:] if "=" not in word])
    return ports


def call(words, where, ports, inside):
    # an X line that calls a subcircuit of the file: nodes, then the subcircuit's name
    name = words[-1]
    if "=" in name:
        raise Fault(f"{where} passes parameters to a subcircuit, which the check does not read: {' '.join(words)}")
    if name.lower() not in ports:
        raise Fault(f"{where} calls subcircuit {name}, which the schematic does not define: {' '.join(words)}")
    if name.lower() == inside:
        raise Fault(f"{where} calls {name} inside its own definition")
    nodes = len(words) - 2
    if nodes != ports[name.lower()]:
        raise Fault(f"{where} calls {name} with {nodes} nodes, and {name} has {ports[name.lower()]} ports")
    return " ".join(words)


def m_cards(text, source="schematic", folder=None):
    # The deck reads an X line as a call of a subcircuit, so each kit device is written as an M card. A call
    # of a subcircuit that the file or a file it includes defines stays an X line.
    lines = inlined(text, source, Path(source).parent if folder is None else folder)
    ports = subcircuits(lines)
    converted, inside = [], None
    for line, where in lines:
        words = line.split()
        card = words[0].lower() if words else ""
        if card == ".subckt":
            inside = words[1].lower()
        elif card == ".ends":
            inside = None
        if not words or card.startswith("*") or card in (".subckt", ".ends", ".end"):
            converted.append(line)
        elif card.startswith("x") and len(card) > 1 and len(words) >= 6 and words[5].lower() in MODELS:
            converted.append(m_card(words, where))
        elif card.startswith("x") and len(card) > 1 and len(words) >= 3:
            converted.append(call(words, where, ports, inside))
        else:
            raise Fault(f"{where} is not a kit transistor, subcircuit call, comment or subcircuit line: "
                        f"{line.strip()}")
    return "\n".join(converted) + "\n"


def status(log_path):
    if not log_path.is_file():
        raise Fault(f"deck log {log_path} was not written")
    verdicts = []
    for line in log_path.read_text(errors="replace").splitlines():
        parsed = LOG_LINE.fullmatch(line)
        if not parsed:
            continue
        message = parsed.group(1)
        if message in (MATCH, MISMATCH):
            verdicts.append(message)
        elif "Netlists" in message:
            raise Fault(f"deck log {log_path} has an unparsed status line: {message}")
    if len(verdicts) != 1:
        raise Fault(f"deck log {log_path} has {len(verdicts)} status lines, not one")
    return verdicts[0] == MATCH


def report_status(report_path, name):
    if not report_path.is_file():
        raise Fault(f"report {report_path} was not written")
    lines = report_path.read_text(errors="replace").splitlines()
    if not lines or lines[0] != "#%lvsdb-klayout":
        raise Fault(f"report {report_path} is not a KLayout LVS database")
    if "Z(" not in lines:
        raise Fault(f"report {report_path} has no cross-reference section")
    section = lines[lines.index("Z(") + 1:]
    entries = [match.groups() for match in map(CROSS_REFERENCE.fullmatch, section) if match]
    top = [entry for entry in entries if entry[0] == name]
    if len(top) != 1:
        raise Fault(f"report {report_path} has {len(top)} cross-references of {name}, not one")
    return top[0][2]


def run_deck(deck, layout, schematic, name, run_dir, timeout, running, lock):
    command = [os.environ["PYTHON_EXE"], str(deck), f"--layout={layout.resolve()}",
               f"--netlist={schematic.resolve()}", f"--run_dir={run_dir.resolve()}", f"--topcell={name}"]
    with open(run_dir / "run_lvs.txt", "w") as output:

        # The deck starts KLayout through a shell, so it gets a process group of its own to be stopped whole.
        process = subprocess.Popen(command, cwd=run_dir, stdout=output, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        with lock:
            running.add(process)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise Fault(f"deck timed out after {timeout} s") from None
        finally:
            with lock:
                running.discard(process)
    if code != 0:
        raise Fault(f"deck exited with code {code}, see {run_dir / 'run_lvs.txt'}")


def check(cell, out, deck, timeout, running, lock):
    name, layout, schematic = cell
    if not layout.is_file():
        raise Fault(f"layout {layout} does not exist")
    if not schematic.is_file():
        raise Fault(f"schematic {schematic} does not exist")
    converted = out / f"{name}.spice"
    converted.write_text(m_cards(schematic.read_text(), str(schematic), schematic.parent))

    # clear the last run so that none of its files is read as this run's
    run_dir = out / name
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)

    run_deck(deck, layout, converted, name, run_dir, timeout, running, lock)
    base = layout.name.split(".")[0]
    report = run_dir / f"{base}.lvsdb"
    if not status(run_dir / f"{base}.log"):
        raise Fault(f"netlists don't match, see {report}")
    cross_reference = report_status(report, name)
    if cross_reference != "1":
        raise Fault(f"deck log says the netlists match but report {report} gives status {cross_reference}")


def timed(cell, *arguments):
    start = time.monotonic()
    try:
        check(cell, *arguments)
    except Fault as fault:
        return f"{cell[0]} FAIL: {fault}", False
    except (OSError, UnicodeDecodeError) as error:
        return f"{cell[0]} FAIL: {error}", False
    return f"{cell[0]} PASS {time.monotonic() - start:.1f} s", True


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the kit's KLayout LVS deck on every cell of a sign-off configuration")
    parser.add_argument("config", nargs="?", default=CONFIG, type=Path)
    parser.add_argument("--out", default=OUT, type=Path)
    parser.add_argument("--workers", default=len(os.sched_getaffinity(0)), type=int,
                        help="cells run at once (default: the cores this process may use)")
    parser.add_argument("--deck", type=Path, help=f"LVS runner to use (default: $PDK_ROOT/{DECK})")
    parser.add_argument("--timeout", default=TIMEOUT_S, type=int,
                        help=f"seconds after which a cell's run is stopped and failed (default {TIMEOUT_S})")
    args = parser.parse_args(argv)

    try:
        if args.workers < 1:
            raise Fault(f"workers {args.workers} is not one or more")
        if args.timeout < 1:
            raise Fault(f"time-out {args.timeout} s is not one second or more")
        if not os.environ.get("PYTHON_EXE"):
            raise Fault("PYTHON_EXE, a Python with the klayout module, is not set")
        if not shutil.which("klayout"):
            raise Fault("klayout, which the deck starts, is not on the PATH")
        if args.deck is None and not os.environ.get("PDK_ROOT"):
            raise Fault("PDK_ROOT is not set")
        deck = (args.deck or Path(os.environ["PDK_ROOT"]) / DECK).resolve()
        if not deck.is_file():
            raise Fault(f"deck {deck} does not exist")
        waiting = []
        listed = cells(args.config, waiting)
    except Fault as fault:
        print(f"lvs_klayout FAIL: {fault}")
        sys.exit(1)
    for name in waiting:
        print(f"lvs_klayout note: {name} has no layout yet and is not compared")

    args.out.mkdir(parents=True, exist_ok=True)
    running, lock = set(), threading.Lock()
    failed = 0
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        results = pool.map(lambda cell: timed(cell, args.out, deck, args.timeout, running, lock), listed)
        try:
            for line, passed in results:
                print(line, flush=True)
                failed += not passed
        except KeyboardInterrupt:
            pool.shutdown(wait=False, cancel_futures=True)
            with lock:
                for process in running:
                    try:
                        os.killpg(process.pid, signal.SIGKILL)
                    except ProcessLookupError:
                        pass
            raise

    if failed:
        print(f"lvs_klayout FAIL {failed} of {len(listed)} cells")
        sys.exit(1)
    print(f"lvs_klayout PASS {len(listed)} cells")


if __name__ == "__main__":
    main()
