"""Oscillator and bias benches at the crossings of the specification's ranges, one run each, outside CI."""

import argparse
import datetime
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "crossings/oscillator.toml"
CORNERS = ("ss_cold_typical", "ss_cold_high", "ss_passives_low", "ff_passives_high", "ss_high_supply_cold",
           "ff_high_supply_hot")
BENCHES = ("bias", "vco")
RESULTS = ROOT / "build" / "crossings"
SUMMARY = re.compile(r"^(\w+) (\w+): (.*)$")
FIGURE = re.compile(r"^(\w+) = ([-+\d.eE]+|nan|inf|-inf)$")
ROW = re.compile(r"^row (\w+), (.*)$")


def figures(text, bench, corner):
    """The figures of one run from the summary line that signoff sim prints, and its row lines."""
    found, rows, failure = {}, {}, None
    for line in text.splitlines():
        summary = SUMMARY.match(line)
        if summary and summary[1] == bench and summary[2] == corner:
            pairs = re.findall(r"(\w+)=([-+\d.eE]+)(?:,|$)", summary[3])
            if pairs:
                found.update({key: float(value) for key, value in pairs})
            else:
                failure = summary[3]
        row = ROW.match(line)
        if row:
            rows[row[1]] = row[2]
    return found, rows, failure


def printed(text):
    """Every figure line (name = value) that a bench printed, since signoff's summary line shortens a long list."""
    found = {}
    for line in text.splitlines():
        figure = FIGURE.match(line.strip())
        if figure:
            found[figure[1]] = float(figure[2])
    return found


def run(bench, corner):
    started = datetime.datetime.now(datetime.timezone.utc)
    out = RESULTS / f"out_{bench}_{corner}"
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out.relative_to(ROOT))],
                          cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / f"{bench}_{corner}.log").write_text(text)
    found, rows, failure = figures(text, bench, corner)
    log = out / "spec" / bench / corner / "command.log"
    if found:
        if not log.is_file():
            failure = f"the bench's log {log.relative_to(ROOT)} is missing"
        else:
            found.update(printed(log.read_text()))
    if not found and failure is None:
        failure = f"signoff sim exited with {done.returncode} and printed no figures"
    return {"bench": bench, "corner": corner, "started": started.isoformat(timespec="seconds"),
            "minutes": round((datetime.datetime.now(datetime.timezone.utc) - started).total_seconds() / 60, 1),
            "figures": found, "rows": rows, "failure": failure}


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS, help="run only these crossings")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="run only these benches")
    arguments = parser.parse_args(argv)
    results = []
    for corner in arguments.corner or CORNERS:
        for bench in arguments.bench or BENCHES:
            result = run(bench, corner)
            results.append(result)
            (RESULTS / f"{bench}_{corner}.json").write_text(json.dumps({"commit": commit(), **result}, indent=1))
            print(f"{bench} {corner}: {result['failure'] or 'ran'} in {result['minutes']} min", flush=True)
    RESULTS.mkdir(parents=True, exist_ok=True)
    path = RESULTS / "results.json"
    path.write_text(json.dumps({"commit": commit(), "results": results}, indent=1))
    print(f"results in {path.relative_to(ROOT)}")
    return 1 if any(result["failure"] for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
