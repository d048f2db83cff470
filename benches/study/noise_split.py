import argparse
import collections
import os
import re
import subprocess
import sys


class SplitError(Exception):
    pass


# BSIM4's own noise sources, each summed into its device's entry
SOURCES = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}


SUMMARY = {
    "track": """alter vphit dc=$&vddh_cs
alter vphitb dc=0
alter vphih dc=0
noise v(xdut.hp,xdut.hn) vinp dec 20 1k 100g 1
print all > split_track.txt
""",
    "hold": """alter vphit dc=0
alter vphitb dc=$&vddh_cs
alter vphih dc=$&vddh_cs
alter vpinp dc={held_p}
alter vpinn dc={held_n}
alter rpinp resistance=1e-3
alter rpinn resistance=1e-3
noise v(outp,outn) vpinp dec 20 1k 100g 1
print all > split_hold.txt
""",
}


def read_held(folder):
    path = os.path.join(folder, "noise_figures.txt")
    if not os.path.isfile(path):
        raise SplitError(f"no figures file {path}")
    held = {}
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(r"\s*(held_[pn])\s*=\s*(\S+)\s*", line)
            if match:
                held[match[1]] = float(match[2])
    if set(held) != {"held_p", "held_n"}:
        raise SplitError(f"{path} gives no held levels")
    return held


# the bench's deck as signoff ran it, with the control block replaced by the
# two .noise runs and their device summaries
def split_deck(folder, held):
    path = os.path.join(folder, "run.sp")
    if not os.path.isfile(path):
        raise SplitError(f"no deck {path}")
    with open(path) as handle:
        text = handle.read()
    start, stop = text.find(".control"), text.find(".endc")
    if start < 0 or stop < start:
        raise SplitError(f"{path} has no control block")
    body = ".control\nset num_threads=1\n" + SUMMARY["track"] + SUMMARY["hold"].format(**held)
    return text[:start] + body + text[stop:]


# integrated noise of each device in V rms: a MOSFET's entry is the one
# without a noise source's name at its end, a resistor's the sum of its body
# and heads
def devices(path):
    if not os.path.isfile(path):
        raise SplitError(f"no summary {path}")
    total, found = None, collections.defaultdict(float)
    with open(path) as handle:
        for line in handle:
            match = re.match(r"onoise_total(_r)?(\.\S+)?\s*=\s*(\S+)\s*$", line)
            if not match:
                continue
            value = float(match[3])
            if match[2] is None:
                total = value
                continue
            parts = match[2][1:].split(".")
            if match[1]:
                if parts[-1] not in ("rbody", "rhead"):
                    continue
                name = ".".join(parts[:-2])
            elif parts[0] == "m" and parts[-1] not in SOURCES:
                name = ".".join(parts[1:-1])
            else:
                continue
            found[name] += value * value
    if total is None or not found:
        raise SplitError(f"{path} holds no noise summary")
    return total, dict(found)


# the block of a schematic device from its instance path, of an extracted
# device from the block prefix of its nets, or else from the top cell's
# labelled nets that it touches, in this order
TOP_NETS = [
    ("xoutbuf", {"outp", "outn", "ib_outbuf", "offp", "offn"}),
    ("xsampler", {"hp", "hn", "ib_sampler", "phit", "phitb", "phih"}),
    ("xinbuf", {"bp", "bn", "ib_inbuf", "inp", "inn", "compen"}),
    ("xbias", {"ibias"}),
]

def blocks(found, netlist):
    nets = {}
    if netlist and os.path.isfile(netlist):
        with open(netlist) as handle:
            for line in handle:
                fields = line.split()
                if fields and re.fullmatch(r"[Xx]\d+", fields[0]):
                    nets["xdut." + fields[0].lower()] = fields[1:]
    grouped = collections.defaultdict(float)
    for name, power in found.items():
        parts = name.split(".")
        if len(parts) > 2 and parts[1].startswith(("xinbuf", "xsampler", "xoutbuf", "xbias")):
            grouped[parts[1].split("[")[0]] += power
            continue
        touched = [net.lower() for net in nets.get(parts[0] + "." + parts[1].split("[")[0], [])]
        prefixes = {net.split("_")[0] for net in touched if re.match(r"x(inbuf|sampler|outbuf|bias)_", net)}
        if len(prefixes) == 1:
            grouped[prefixes.pop()] += power
            continue
        for block, labels in TOP_NETS:
            if labels & set(touched):
                grouped[block] += power
                break
        else:
            grouped["other"] += power
    return dict(grouped)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="a run folder of the noise bench")
    parser.add_argument("out")
    arguments = parser.parse_args()
    try:
        held = read_held(arguments.run)
        os.makedirs(arguments.out, exist_ok=True)
        deck = os.path.join(arguments.out, "split.sp")
        with open(deck, "w") as handle:
            handle.write(split_deck(arguments.run, held))
        for name in ("cells.spice", ".spiceinit"):
            source = os.path.join(arguments.run, name)
            if not os.path.isfile(source):
                source = os.path.join(arguments.run, "..", "..", "..", "spice", name)
            if os.path.isfile(source):
                with open(source) as handle, open(os.path.join(arguments.out, name), "w") as copy:
                    copy.write(handle.read())
        with open(os.path.join(arguments.out, "split.log"), "w") as log:
            if subprocess.run(["ngspice", "-b", "split.sp"], cwd=arguments.out, stdout=log, stderr=log).returncode:
                raise SplitError(f"ngspice failed, see {arguments.out}/split.log")
        for kind in ("track", "hold"):
            total, found = devices(os.path.join(arguments.out, f"split_{kind}.txt"))
            print(f"{kind}_total_uv = {1e6 * total:.4g}")
            for block, power in sorted(blocks(found, os.path.join(arguments.out, "cells.spice")).items()):
                print(f"{kind}_{block}_uv = {1e6 * power ** 0.5:.4g}")
            for name, power in sorted(found.items(), key=lambda item: -item[1])[:8]:
                print(f"{kind} device {name}: {1e6 * power ** 0.5:.4g} uV")
    except SplitError as error:
        print(f"noise_split: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
