#!/usr/bin/env python3
"""Rotator cell mismatch sensitivity: one cell at one code, each FinFET's threshold moved by one sigma in turn.

Run by hand (make bench B=rot_sens CORNER=ss); no row reads it. It says which devices move a rotated
output's edges under threshold mismatch at one code on ideal phases. The phases bench's rotator session
(rot_spacing, benches/rot_spacing.sh) measures its own sensitivities at the corner on phase buffers and at
the session's codes, and combines them with each seed's offsets.

Deck: one rot_cell of analog/rot.sp with its A inputs a0..a4 and B inputs b0..b4 driven by ideal phases
25 ps apart at 4.0 GHz (12 ps linear edges), A = a0 and B = b0 selected, the thermometer word at the code
(ROT_SENS_CODE, default 0), and a kit DFFHQNx1 whose clock pin is pr (D tied to QN) as the sampler. Each
run reads pr's second rising and falling crossings of vdd/2. The first run has no mismatch; each later one
moves one FinFET's delvtrand by 12 mV over the root of its fins (the phases bench's sigma) and puts it back.
All runs are one ngspice session, each a transient from 0 V.

Figures: cell_sigma_rise_ps and cell_sigma_fall_ps, the root sum of squares of the edges' moves over every
FinFET of the cell (a first-order estimate of one cell's delay sigma under threshold mismatch); for each
group of devices (instance names with their indices dropped), its share, largest first, in the log.
"""
import math
import os
import re
import subprocess
import sys

SIGMA_V = 0.012          # threshold sigma of one fin, as the phases bench draws it
PERIOD = 250e-12         # 4.0 GHz
SPACING = 25e-12         # adjacent phases
EDGE = 12e-12            # ideal phases' linear edges
FIRST = 50e-12           # a0's first rising edge


def fail(text):
    print(f"rot_sens: {text}", file=sys.stderr)
    sys.exit(1)


def subcircuits(text):
    subs = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)(.*?)^\.ends", text, re.S | re.M | re.I):
        subs[match.group(1).lower()] = match.group(2)
    return subs


def finfets(subs, name, prefix):
    """(instance path for alter, nfin) of every FinFET under subcircuit name, nested instances included."""
    found = []
    for line in subs[name].splitlines():
        line = line.split("$")[0].strip()
        if not line or line[0] in "*.+":
            continue
        fields = line.split()
        kind = fields[0][0].lower()
        if kind == "n":
            nfin = re.search(r"nfin\s*=\s*(\d+)", line)
            if not nfin:
                fail(f"no nfin on {fields[0]} in {name}")
            found.append((f"{prefix}.{fields[0].lower()}", int(nfin.group(1))))
        elif kind == "x":
            child = [f for f in fields[1:] if "=" not in f][-1].lower()
            if child not in subs:
                fail(f"{fields[0]} in {name} names {child}, which the netlist does not hold")
            found += finfets(subs, child, f"{prefix}.{fields[0].lower()}")
    return found


def main():
    env = os.environ
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if key not in env:
            fail(f"{key} is not set; run it through signoff sim")
    vdd = float(env["SIGNOFF_VDD"])
    code = int(env.get("ROT_SENS_CODE", "0"))
    if not 0 <= code <= 16:
        fail(f"ROT_SENS_CODE {code} is not 0..16")
    os.chdir(env["SIGNOFF_DIR"])
    subs = subcircuits(open(env["SIGNOFF_NETLIST"]).read())
    if "rot_cell" not in subs:
        fail("the netlist holds no rot_cell")
    devices = finfets(subs, "rot_cell", "xcell")
    if not devices:
        fail("rot_cell holds no FinFET")

    half = vdd / 2
    stop = FIRST + 2.75 * PERIOD
    lines = ["* rot_sens: one rotator cell, each FinFET's threshold moved by one sigma in turn\n",
             f'.include "{env["SIGNOFF_HEADER"]}"\n', f'.include "{env["SIGNOFF_NETLIST"]}"\n',
             ".option method=trap rshunt=1e10\n", "vdd vdd 0 {vdd}\n"]
    for m in range(5):
        for side, offset in (("a", 2 * m), ("b", 2 * m + 1)):
            delay = FIRST + offset * SPACING
            lines.append(f"v{side}{m} {side}{m} 0 pulse(0 {{vdd}} {delay:.4e} {EDGE:.4e} {EDGE:.4e} "
                         f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})\n")
        on = "{vdd}" if m == 0 else "0"
        off = "0" if m == 0 else "{vdd}"
        lines.append(f"vsap{m} sa_p{m} 0 {on}\nvsan{m} sa_n{m} 0 {off}\nvsbp{m} sb_p{m} 0 {on}\nvsbn{m} sb_n{m} 0 {off}\n")
    for k in range(16):
        lines.append(f"vwp{k} w_p{k} 0 {'{vdd}' if k < code else '0'}\nvwn{k} w_n{k} 0 {'0' if k < code else '{vdd}'}\n")
    ports = ([f"a{m}" for m in range(5)] + [f"b{m}" for m in range(5)] + [f"sa_p{m}" for m in range(5)]
             + [f"sa_n{m}" for m in range(5)] + [f"sb_p{m}" for m in range(5)] + [f"sb_n{m}" for m in range(5)]
             + [f"w_p{k}" for k in range(16)] + [f"w_n{k}" for k in range(16)])
    lines.append(f"xcell {' '.join(ports)} pr vdd 0 rot_cell\n")
    lines.append("xsample 0 vdd pr q q DFFHQNx1_ASAP7_75t_R\ncw_q q 0 {cwire*cscale}\n")
    lines.append(".control\n")
    run = (f"tran 1p {stop:.4e} 0 1p\nmeas tran r when v(pr)={half} rise=2\nmeas tran f when v(pr)={half} fall=2\n")
    lines.append(run + 'echo "nominal $&r $&f"\n')
    for name, nfin in devices:
        sigma = SIGMA_V / math.sqrt(nfin)
        lines.append(f"reset\nalter @n.{name}[delvtrand]={sigma:.4e}\n{run}")
        lines.append(f'echo "moved {name} {nfin} $&r $&f"\nalter @n.{name}[delvtrand]=0\n')
    lines.append("quit\n.endc\n.end\n")
    with open("rot_sens.sp", "w") as deck:
        deck.writelines(lines)
    result = subprocess.run(["ngspice", "-b", "rot_sens.sp"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)
    with open("rot_sens.log", "w") as log:
        log.write(result.stdout)
    if result.returncode != 0:
        fail("ngspice failed; see rot_sens.log")
    if re.search(r"^(error|fatal)|timestep too small|no such vector|aborted", result.stdout, re.I | re.M):
        fail("ngspice stopped a run early; see rot_sens.log")
    nominal = [l.split() for l in result.stdout.splitlines() if l.startswith("nominal ")]
    moved = [l.split() for l in result.stdout.splitlines() if l.startswith("moved ")]
    if len(nominal) != 1 or len(nominal[0]) != 3 or len(moved) != len(devices):
        fail(f"expected one nominal run and {len(devices)} moved ones; see rot_sens.log")
    try:
        r0, f0 = float(nominal[0][1]), float(nominal[0][2])
        shifts = [(row[1], int(row[2]), (float(row[3]) - r0) * 1e12, (float(row[4]) - f0) * 1e12) for row in moved]
    except ValueError:
        fail("an edge was not found in a run; see rot_sens.log")
    groups = {}
    for name, _nfin, rise, fall in shifts:
        group = re.sub(r"\d+\.", "#.", name)
        total = groups.setdefault(group, [0.0, 0.0, 0])
        total[0] += rise ** 2
        total[1] += fall ** 2
        total[2] += 1
    for group, (rise, fall, count) in sorted(groups.items(), key=lambda item: -item[1][0]):
        print(f"# rot_sens: {group:28s} {count:3d} devices: rise {math.sqrt(rise):.3f} ps, fall {math.sqrt(fall):.3f} ps",
              file=sys.stderr)
    print(f"rot_sens_code = {code}")
    print(f"rot_sens_devices = {len(devices)}")
    print(f"cell_delay_rise_ps = {(r0 - FIRST - PERIOD - EDGE / 2) * 1e12:.2f}")
    print(f"cell_sigma_rise_ps = {math.sqrt(sum(s[2] ** 2 for s in shifts)):.3f}")
    print(f"cell_sigma_fall_ps = {math.sqrt(sum(s[3] ** 2 for s in shifts)):.3f}")
    worst = max(shifts, key=lambda s: abs(s[2]))
    print(f"# rot_sens: largest single move of the rising edge: {worst[0]} ({worst[1]} fins) {worst[2]:.3f} ps", file=sys.stderr)


if __name__ == "__main__":
    main()
