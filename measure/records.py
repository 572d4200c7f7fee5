#!/usr/bin/env python3
#------------------------------------------------------------------------------
# records.py   long model records: HBM levels and second wakes
#------------------------------------------------------------------------------

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import model
from wake import read_record, release_us

CONFIG       = "signoff/hubshunt.toml"
HBM_CORNERS  = ("tt", "ss_hot", "ff_cold")
HBM_LEVELS   = (0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0)      # kV
HBM_OHMS     = 1500.0
WAKE_CORNERS = ("tt", "ss_cold", "ff_hot")
WAKE_RAILS   = (1.62, 1.98)
WAKE_GAPS    = (1e-6, 2e-6, 5e-6, 10e-6, 20e-6, 50e-6, 100e-6, 200e-6, 500e-6,
                1e-3, 2e-3, 5e-3, 10e-3)
FIRST_OFF    = 60e-6
WINDOW       = 60e-6
LIMIT        = 5.0

WAKE_DECK = """vsupply source 0 pwl(0 0 10n {rail} {off:.10g} {rail} {off_end:.10g} 0 {second:.10g} 0 {second_end:.10g} {rail})
rheader source rail 2
cdecap  rail 0 500p
vammeter rail vdd_ip 0
nclamp vdd_ip 0 hubshunt_clamp
{card}
.control
tran 1n {stop:.10g} 0 100n
let iclamp = i(vammeter)
let latch = v(nclamp#latch)
let rail = v(rail)
set wr_singlescale
set wr_vecnames
wrdata {name}.dat iclamp latch rail
.endc"""


class RecordError(Exception):
    pass


#------------------------------------------------------------------------------
# Fit at one corner
#------------------------------------------------------------------------------
def fit_corner(corner, out):
    """Run the model bench at a corner and return its run folder, which holds the card."""
    folder = Path(out) / f"fit_{corner}"
    done = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner, "--samples", "0",
                           "--out", str(folder), "-j", "1"], capture_output=True, text=True)
    (Path(out) / f"fit_{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise RecordError(f"model bench at {corner} failed, see {out}/fit_{corner}.log")
    run = folder / "spec" / "model" / corner
    for name in ("hubshunt_clamp.model", "header.spice", "cells.spice"):
        if not (run / name).is_file():
            raise RecordError(f"model bench at {corner} left no {name} in {run}")
    return run


def read_card(path):
    """Parameters of a model card written by model.py."""
    parameters = {}
    for line in Path(path).read_text().splitlines()[1:]:
        found = re.fullmatch(r"\+\s*(\w+)\s*=\s*(\S+)", line.strip())
        try:
            parameters[found[1]] = float(found[2])
        except (TypeError, ValueError):
            raise RecordError(f"{path}: unreadable line {line!r}") from None
    missing = [name for name in model.PARAMETERS if name not in parameters]
    if missing:
        raise RecordError(f"{path}: no value for {', '.join(missing)}")
    return parameters


class Records(model.Bench):
    """Model runs in a folder of their own, with the corner header of the fit run."""

    def __init__(self, folder, fit_run):
        Path(folder).mkdir(parents=True, exist_ok=True)
        # The start-up file that sign-off wrote for the fit loads the compiled model.
        startup = dict(os.environ, SPICE_USERINIT_DIR=str((fit_run.parents[2] / "spice").resolve()))
        super().__init__(folder, fit_run / "header.spice", fit_run / "cells.spice", startup)
        self.parameters = read_card(fit_run / "hubshunt_clamp.model")
        self.card = model.model_card(self.parameters)

    def level(self, kilovolts):
        name = f"hbm_{kilovolts * 1000:.0f}v"
        clamp = "nclamp vdd_ip 0 hubshunt_clamp\n" + self.card
        body = model.hbm_deck(kilovolts * 1000 / HBM_OHMS, clamp, "v(nclamp#gate)", name)
        log = self.run(name, body, devices=False)
        found = re.search(r"(?m)^peak_rail\s*=\s*(\S+)\s+at=\s*(\S+)", log)
        if not found:
            raise RecordError(f"{name}: no peak rail in the log")
        return float(found[1]), float(found[2])

    def rewake(self, rail, gap):
        name = f"wake_{rail * 100:.0f}_{gap * 1e6:.0f}us"
        second = FIRST_OFF + 10e-9 + gap
        body = WAKE_DECK.format(rail=rail, off=FIRST_OFF, off_end=FIRST_OFF + 10e-9, second=second,
                                second_end=second + 10e-9, stop=second + WINDOW, card=self.card,
                                name=name)
        self.run(name, body, devices=False)
        table = read_record(self.folder / f"{name}.dat", ("time", "iclamp", "latch", "rail"))
        inside = table["time"] >= second
        release = release_us(table["time"], table["iclamp"], start=second, end=second + WINDOW)
        return {"release_us": release,
                "peak_ma": float(np.max(np.abs(table["iclamp"][inside]))) * 1e3,
                "latch": float(np.max(table["latch"][inside]))}


#------------------------------------------------------------------------------
# Tables
#------------------------------------------------------------------------------
def hbm_table(results):
    lines = ["HBM peak rail on the model, 1.5 kohm source, 500 pF decoupling, unpowered.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Level (kV)", "     - Peak current (A)"]
    lines += [f"     - {corner} (V)" for corner in HBM_CORNERS]
    for level in HBM_LEVELS:
        lines += [f"   * - {level:.2f}", f"     - {level * 1000 / HBM_OHMS:.3f}"]
        for corner in HBM_CORNERS:
            value = results.get((corner, level))
            if isinstance(value, tuple):
                mark = "" if value[0] <= LIMIT else " (over 5.0 V)"
                lines.append(f"     - {value[0]:.3f}{mark}")
            else:
                lines.append(f"     - failed: {value}")
    return lines


def wake_table(results):
    lines = ["Second 10 ns wake after the rail was discharged through the header, on the model.",
             "Release is from the second edge, and the latch column is its largest state after",
             "that edge (0 reset, 1 set).", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Supply (V)", "     - Gap", "     - Release (us)",
             "     - Peak current (mA)", "     - Latch"]
    for corner in WAKE_CORNERS:
        for rail in WAKE_RAILS:
            for gap in WAKE_GAPS:
                value = results.get((corner, rail, gap))
                text = f"{gap * 1e6:g} us" if gap < 1e-3 else f"{gap * 1e3:g} ms"
                lines += [f"   * - {corner}", f"     - {rail:.2f}", f"     - {text}"]
                if isinstance(value, dict):
                    release = "none" if value["release_us"] is None else f"{value['release_us']:.3f}"
                    lines += [f"     - {release}", f"     - {value['peak_ma']:.2f}",
                              f"     - {value['latch']:.3f}"]
                else:
                    lines += [f"     - failed: {value}", "     -", "     -"]
    return lines


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------
def main(arguments=None):
    parser = argparse.ArgumentParser(description="Long records of the clamp on its model.")
    parser.add_argument("record", choices=("hbm", "wake"))
    parser.add_argument("--out", default="build/records", help="run folder")
    parser.add_argument("--table", help="table written here, doc/records_RECORD.rst if not given")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    options = parser.parse_args(arguments)
    options.records = [options.record]
    options.table = options.table or f"doc/records_{options.record}.rst"
    out = Path(options.out) / options.record
    out.mkdir(parents=True, exist_ok=True)

    corners = sorted(set(HBM_CORNERS if "hbm" in options.records else ())
                     | set(WAKE_CORNERS if "wake" in options.records else ()))
    fits, failed = {}, []
    with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
        jobs = {corner: pool.submit(fit_corner, corner, out) for corner in corners}
        for corner, job in jobs.items():
            try:
                fits[corner] = job.result()
            except (RecordError, OSError) as error:
                failed.append(str(error))

    hbm, wake = {}, {}
    for corner, fit_run in fits.items():
        try:
            records = Records(out / corner, fit_run)
        except (RecordError, model.FitError, OSError) as error:
            failed.append(str(error))
            continue
        if "hbm" in options.records and corner in HBM_CORNERS:
            for level in HBM_LEVELS:
                try:
                    hbm[corner, level] = records.level(level)
                except (RecordError, model.FitError, ValueError) as error:
                    hbm[corner, level] = str(error)
                    failed.append(str(error))
        if "wake" in options.records and corner in WAKE_CORNERS:
            for rail in WAKE_RAILS:
                for gap in WAKE_GAPS:
                    try:
                        wake[corner, rail, gap] = records.rewake(rail, gap)
                    except (RecordError, model.FitError, ValueError) as error:
                        wake[corner, rail, gap] = str(error)
                        failed.append(str(error))

    for corner in corners:
        if corner not in fits:
            for level in HBM_LEVELS:
                hbm.setdefault((corner, level), "no fit at this corner")
            for rail in WAKE_RAILS:
                for gap in WAKE_GAPS:
                    wake.setdefault((corner, rail, gap), "no fit at this corner")

    lines = [f".. Generated by measure/records.py (make records-{options.record}) from the model",
             f".. bench's fit at each corner, run folder {out}. Do not edit.", ""]
    if "hbm" in options.records:
        lines += hbm_table(hbm) + [""]
    if "wake" in options.records:
        lines += wake_table(wake) + [""]
    Path(options.table).write_text("\n".join(lines))
    print("\n".join(lines))
    for message in failed:
        print(f"records.py: {message}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
