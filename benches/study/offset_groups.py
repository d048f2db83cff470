#!/usr/bin/env python3
"""Share of each device group of the extracted tha in the offset bench's
samples: each sample is run again with one group's mismatch switched off,
and the share is the change of the input-referred offset."""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

MODELS = ("nfet_01v8", "nfet_01v8_lvt", "nfet_03v3_nvt", "pfet_01v8_lvt")
MISMATCH = "mismatch_factor*MC_MM_SWITCH*AGAUSS"
GROUPS = ("sampler_follower", "replica", "track_switch", "track_sink", "hold_sink",
          "sampler_switch", "output_follower", "output_sink")

# the zero-input run of benches/offset.sp alone; the gain is the sample's own
CONTROL = """.control
set num_threads=1
alterparam shift=0
reset
tran 10p $&stop 0 50p
let output = v(outp)-v(outn)
meas tran zero find output at=$&last
.endc
"""


class StudyError(Exception):
    pass


def group(line):
    """The group of a transistor line of the flat extracted netlist, by model and nets."""
    words = line.split()
    if len(words) < 6 or not words[0].startswith("X"):
        return None
    drain, gate, source, _, model = words[1:6]
    nets = {drain, gate, source}
    if model.endswith("nfet_03v3_nvt"):
        if gate.startswith("xsampler_g"):
            return "sampler_follower" if "VDDA" in nets else "replica"
        if gate in ("hp", "hn"):
            return "output_follower"
    if model.endswith("nfet_01v8_lvt") and gate == "PHIT" and nets & {"bp", "bn"}:
        return "track_switch"
    if model.endswith("nfet_01v8"):
        inner = [net for net in nets if net.startswith("xsampler_")]
        if gate == "ib_sampler" and any(net.startswith("xsampler_xs") for net in inner):
            return "track_sink"
        if gate == "ib_sampler" and any(net.startswith("xsampler_xh") for net in inner):
            return "hold_sink"
        if gate in ("PHIT", "PHITB", "PHIH") and inner:
            return "sampler_switch"
        if gate == "ib_outbuf" and nets & {"OUTP", "OUTN"}:
            return "output_sink"
    return None


def loud_models(deck):
    """Copies of the kit's transistor subcircuits whose mismatch scales with an instance parameter loud."""
    found = re.search(r"^\.include\s+(\S+/models_fet\.spice)\s*$", deck, re.M)
    if not found:
        raise StudyError("the sample's deck includes no models_fet.spice")
    lines = Path(found.group(1)).read_text().splitlines()
    copies = []
    for model in MODELS:
        name = f"sky130_fd_pr__{model}"
        start = next((index for index, line in enumerate(lines)
                      if re.match(rf"\.subckt\s+{name}\s", line)), None)
        if start is None:
            raise StudyError(f"the kit has no subcircuit {name}")
        end = next(index for index in range(start, len(lines)) if re.match(rf"\.ends\s+{name}\b", lines[index]))
        block = "\n".join(lines[start:end + 1])
        if block.count(MISMATCH) != block.lower().count("agauss"):
            raise StudyError(f"{name} has a mismatch term of another form")
        block = block.replace(MISMATCH, "loud*" + MISMATCH)
        block = re.sub(rf"^(\.subckt\s+){name}(\s.*)$", rf"\g<1>{name}_loud\2 loud=1", block, count=1, flags=re.M)
        block = re.sub(rf"^(\.ends\s+){name}\b", rf"\g<1>{name}_loud", block, flags=re.M)
        copies.append(block)
    return "\n".join(copies) + "\n"


def variant(cells, quiet):
    """The cells with every transistor on a loud copy, and the group quiet switched off."""
    lines = []
    for line in cells.splitlines():
        if group(line) == quiet:
            line += " loud=0"
        lines.append(re.sub(r" (sky130_fd_pr__(?:%s)) " % "|".join(MODELS), r" \1_loud ", line))
    return "\n".join(lines) + "\n"


def deck_text(deck):
    """The sample's deck with the loud copies before its cells and the zero-input run alone."""
    if deck.count(".include cells.spice") != 1:
        raise StudyError("the sample's deck does not include cells.spice once")
    if not re.search(r"^\.control\b.*^\.endc\b", deck, re.M | re.S):
        raise StudyError("the sample's deck has no control block")
    head, control = deck.split(".control", 1)
    head = head.replace(".include cells.spice", ".include loud_models.spice\n.include cells.spice")
    return head + CONTROL + control.split(".endc", 1)[1]


def run(folder, init):
    log = folder / "run.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(init), OMP_NUM_THREADS="1"))
    text = log.read_text()
    found = re.search(r"^zero\s*=\s*(\S+)\s*$", text, re.M)
    if done.returncode or not found:
        raise StudyError(f"no held output in {log}")
    return float(found.group(1))


def figure(text, name, where):
    found = re.findall(rf"^{name} = (\S+)$", text, re.M)
    if len(found) != 1:
        raise StudyError(f"{where} holds {len(found)} lines of {name}, not one")
    try:
        return float(found[0])
    except ValueError:
        raise StudyError(f"{where} has {name} = {found[0]}") from None


def study(runs, samples, jobs, out):
    init = runs / "spice"
    if not (init / ".spiceinit").is_file():
        raise StudyError(f"no .spiceinit in {init}")
    tasks = {}
    sample_figures = {}
    for sample in range(1, samples + 1):
        source = runs / "spec" / "offset" / f"tt_sample_{sample}"
        try:
            deck = (source / "run.sp").read_text()
            cells = (source / "cells.spice").read_text()
            log = (source / "run.log").read_text()
        except OSError as error:
            raise StudyError(str(error)) from None
        sample_figures[sample] = {name: figure(log, name, source / "run.log") for name in ("gain", "output_mv", "offset_mv")}
        counts = {name: 0 for name in GROUPS}
        for line in cells.splitlines():
            if group(line):
                counts[group(line)] += 1
        if min(counts.values()) == 0:
            raise StudyError(f"no device of {[name for name in GROUPS if not counts[name]]} in {source}")
        models = loud_models(deck)
        for name in ("control", *GROUPS):
            folder = out / f"sample_{sample}" / name
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "loud_models.spice").write_text(models)
            (folder / "cells.spice").write_text(variant(cells, name))
            (folder / "run.sp").write_text(deck_text(deck))
            tasks[(sample, name)] = folder
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = {key: pool.submit(run, folder, init) for key, folder in tasks.items()}
        held = {key: future.result() for key, future in futures.items()}

    # the control repeats the sample, or the draws were not kept
    shares = {name: [] for name in GROUPS}
    rows = []
    for sample, figures in sample_figures.items():
        full = 1e3 * held[(sample, "control")]
        if abs(full - figures["output_mv"]) > 1e-5:
            raise StudyError(f"sample {sample}: the control holds {full:.6f} mV, the bench {figures['output_mv']:.6f} mV")
        offset = full / figures["gain"]
        row = [f"{sample}", f"{offset:.2f}"]
        for name in GROUPS:
            share = offset - 1e3 * held[(sample, name)] / figures["gain"]
            shares[name].append(share)
            row.append(f"{share:.2f}")
        row.append(f"{offset - sum(shares[name][-1] for name in GROUPS):.2f}")
        rows.append("\t".join(row))
    lines = ["\t".join(["sample", "offset_mv", *GROUPS, "rest"]), *rows]
    lines.append("\t".join(["rms", "", *(f"{math.sqrt(sum(x * x for x in shares[name]) / samples):.2f}" for name in GROUPS), ""]))
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder of a signoff sim run of the offset bench")
    parser.add_argument("--samples", type=int, default=8)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=Path("build/study/offset_groups"))
    arguments = parser.parse_args()
    if arguments.samples < 1 or arguments.jobs < 1:
        parser.error("--samples and --jobs must be at least 1")
    try:
        text = study(arguments.runs.resolve(), arguments.samples, arguments.jobs, arguments.out.resolve())
    except StudyError as error:
        print(f"offset_groups: {error}", file=sys.stderr)
        return 1
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "offset_groups.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
