import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

STAMP = time.strftime("%Y-%m-%d %H:%M:%S +0000", time.gmtime()) + ": Memory Usage (1000K) : "
MATCH = "INFO : Congratulations! Netlists match."

parser = argparse.ArgumentParser(description="stand in for the kit's run_lvs.py with a chosen outcome")
parser.add_argument("--layout", required=True)
parser.add_argument("--netlist", required=True)
parser.add_argument("--run_dir", required=True)
parser.add_argument("--topcell", required=True)
args = parser.parse_args()

mode = os.environ["FAKE_DECK_MODE"]
run_dir = Path(args.run_dir)
base = Path(args.layout).name.split(".")[0]

if mode == "crash":
    print("ERROR : deck stopped")
    sys.exit(3)

# like the kit's runner, start a child through a shell and wait for it
if mode == "hang":
    child = subprocess.Popen("sleep 120; true", shell=True)
    (run_dir / "child.pid").write_text(str(child.pid))
    child.wait()
    sys.exit(0)

log = [STAMP + "Starting running SG13G2 Klayout LVS runset on " + args.layout]
if mode in ("match", "disagree"):
    log.append(STAMP + MATCH)
elif mode == "garbled":
    log.append(STAMP + "INFO : Netlists match, mostly.")
elif mode != "no_status":
    sys.exit(f"unknown mode {mode}")
log.append(STAMP + "LVS Total Run time 0.100000 seconds")
(run_dir / f"{base}.log").write_text("\n".join(log) + "\n")

status = "0" if mode == "disagree" else "1"
(run_dir / f"{base}.lvsdb").write_text(
    f"#%lvsdb-klayout\nJ(\n W({args.topcell})\n)\nZ(\n X({args.topcell} {args.topcell.upper()} {status}\n  Z(\n  )\n )\n)\n")
