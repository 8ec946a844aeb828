#!/usr/bin/env python3
"""Sleep leakage by block and by supply, from the probe currents that the sleep_split bench measures."""

import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import DataError, fail, report, run_folder  # noqa: E402

PROBE = re.compile(r"^pr_([a-z_]+?)_(vddl|vddp|vddc|vddw|vdd)_\d+\s*=\s*(\S+)")
SUPPLY = re.compile(r"^supply_(vdd|vddl)\s*=\s*(\S+)")

# Blocks on VDD or VDDL, and what they pass on to VDDP, VDDC and the wordline rail. A block's own
# leakage is the sum over all its pins, so the sources count what their consumers draw only once.
EXTERNAL = ("vdd", "vddl")


def split(lines):
    pins = defaultdict(float)
    supplies = {}
    for line in lines:
        line = line.strip()
        match = PROBE.match(line)
        if match:
            pins[match.group(1), match.group(2)] += float(match.group(3))
            continue
        match = SUPPLY.match(line)
        if match:
            supplies[match.group(1)] = -float(match.group(2))
    if not pins:
        raise DataError("no probe currents in the log")
    if set(supplies) != {"vdd", "vddl"}:
        raise DataError("the log lacks the current of VDD or VDDL")

    figures = {}
    blocks = sorted({block for block, _ in pins})
    for block in blocks:
        figures[f"{block}_na"] = sum(current for (name, _), current in pins.items() if name == block) * 1e9
    for net in EXTERNAL:
        figures[f"{net}_probes_na"] = sum(current for (_, name), current in pins.items() if name == net) * 1e9
    figures["vddp_through_header_na"] = -pins.get(("sleep_header", "vddp"), 0.0) * 1e9
    figures["vddc_through_headers_na"] = -pins.get(("column_header", "vddc"), 0.0) * 1e9
    figures["blocks_total_na"] = sum(figures[f"{block}_na"] for block in blocks)
    figures["vdd_leakage_na"] = supplies["vdd"] * 1e9
    figures["vddl_leakage_na"] = supplies["vddl"] * 1e9
    figures["sleep_leakage_na"] = (supplies["vdd"] + supplies["vddl"]) * 1e9
    figures["split_error_na"] = figures["blocks_total_na"] - figures["sleep_leakage_na"]
    return figures


def main():
    try:
        folder = run_folder()
        log = folder / "run.log"
        if not log.is_file():
            raise DataError(f"{log} is missing")
        report(split(log.read_text(errors="replace").splitlines()))
    except DataError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
