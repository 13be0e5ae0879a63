#!/usr/bin/env python3
"""Size the loop filter, the pump's four trim currents and the trim table on the osc bench's tables.

Run by make loop-size on the runs of make osc-rail (one folder a condition). For every band that the logic's
search can keep at 212.5, 250 and 287.5 MHz at every condition (the osc bench's candidates), the local Kvco
and each trim's pump current at the lock point come from `nskmodel loopgain`. The open-loop gain is the
model's (model/linear.cpp):

    G(s) = Icp Z(s) Kvco / (16 s) exp(-s T/2),   Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))

with R1, C1 and C2 scaled as the condition scales them (its blocks.csv against the filter as built). A trim's
current is its count of pump sink fins times the unit current measured at the point (the trims as built, over
their fin counts). A point scores min(log2(f_c / 7 MHz), log2(14 MHz / f_c), (margin - 50 deg) / 20); each
pair of reference range and band takes the trim whose worst point over the conditions scores best, and a
design's score is its worst pair. The reset trim (code 10) must keep 50 deg at every point, since the search
runs on it. Bands that no condition's search keeps in a range hold the reset code.

Prints the filter and trims as built and the design found, each with its table and its figures at every
point. The lock points between the three references (the model bench's) are not in the search.
"""
import argparse
import csv
import itertools
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

REFS_RANGE = ((237.5, 0), (262.5, 1), (float("inf"), 2))  # reference range code by the reference's upper edge
CROSS_LOW_MHZ, CROSS_HIGH_MHZ, MARGIN_DEG = 7.0, 14.0, 50.0
UNIT_FIN_UA = 0.625  # nominal bias current of one sink fin (analog/cp.sp)
RESET_TRIM = 2


def fail(message):
    print(f"loop-size: {message}", file=sys.stderr)
    sys.exit(1)


def ref_range(ref_mhz):
    return next(code for edge, code in REFS_RANGE if ref_mhz < edge)


def as_built(root):
    """Filter values, trim fin counts and trim table of the IP as committed."""
    lpf = (root / "analog/lpf.sp").read_text()
    params = dict(re.findall(r"(r1|c1|c2)=([0-9.]+[kp])", lpf.split(".param", 1)[1].splitlines()[0]))
    scale = {"k": 1e3, "p": 1e-12}
    filt = {k: float(v[:-1]) * scale[v[-1]] for k, v in params.items()}
    if set(filt) != {"r1", "c1", "c2"}:
        fail("no .param r1, c1, c2 in analog/lpf.sp")
    cp = (root / "analog/cp.sp").read_text()
    fins = {}
    for seg in ("base", "a", "b", "c"):
        found = re.search(rf"^Nsink_{seg} .* nfin=(\d+)", cp, re.M)
        if not found:
            fail(f"no Nsink_{seg} in analog/cp.sp")
        fins[seg] = int(found.group(1))
    # trim 00 base, 01 base+a, 10 base+b, 11 base+b+c (analog/cp.sp)
    trim_fins = [fins["base"], fins["base"] + fins["a"], fins["base"] + fins["b"], fins["base"] + fins["b"] + fins["c"]]
    pkg = (root / "rtl/nsk_pkg.sv").read_text()
    body = re.search(r"TRIM_TABLE \[3\]\[16\] = '\{(.*?)\};", pkg, re.S)
    if not body:
        fail("no TRIM_TABLE in rtl/nsk_pkg.sv")
    codes = [int(c, 2) for c in re.findall(r"2'b([01]{2})", body.group(1))]
    if len(codes) != 48:
        fail(f"TRIM_TABLE holds {len(codes)} codes, not 48")
    table = [codes[16 * r:16 * r + 16] for r in range(3)]
    return filt, trim_fins, table


def value(text, name):
    found = re.search(rf"^{name} = (\S+)$", text, re.M)
    if not found:
        fail(f"no {name} in nskmodel's output")
    return float(found.group(1))


def read_points(model, runs, names, trim_fins, filt):
    """Each kept band at each reference and condition: Kvco, unit current, and the filter's scale there."""
    points = []
    for name in names:
        run = runs / name
        # each run also holds the doubled-wire run at its temperature, which sizes nothing
        found = [p for p in sorted(run.rglob("candidates.csv")) if "cwire" not in p.parent.name]
        if len(found) != 1:
            fail(f"{run} holds {len(found)} candidates.csv files outside its doubled-wire run, not one")
        bench = found[0].parent
        tables = bench / "tables"
        blocks = {}
        with open(tables / "blocks.csv") as f:
            for row in csv.reader(line for line in f if not line.startswith("#")):
                if row and row[0] != "name":
                    blocks[row[0]] = float(row[1])
        r_scale = blocks["r1_ohm"] / filt["r1"]
        c_scale = blocks["c1_f"] / filt["c1"]
        with open(found[0]) as f:
            for row in csv.DictReader(f):
                if not row["lock_vctrl_v"]:
                    fail(f"{name}: band {row['band']} can't reach {row['ref_mhz']} MHz x 16")
                ref, band = float(row["ref_mhz"]), int(row["band"])
                kvco, units = None, []
                for trim in range(4):
                    out = subprocess.run([model, "loopgain", "--tables", str(tables), "--ref-mhz", row["ref_mhz"],
                                          "--band", str(band), "--trim", str(trim)],
                                         capture_output=True, text=True)
                    if out.returncode:
                        fail(f"nskmodel loopgain failed at {name}, {ref} MHz, band {band}: {out.stderr.strip()}")
                    kvco = value(out.stdout, "kvco_ghz_per_v")
                    units.append(value(out.stdout, "icp_ua") / trim_fins[trim])
                points.append(dict(run=name, ref=ref, band=band, kvco=kvco, unit_ua=sum(units) / 4,
                                   r_scale=r_scale, c_scale=c_scale))
    if not points:
        fail("no points")
    return points


def crossover(gain_a_hz, ref_hz, r1, c1, c2):
    """Crossover (Hz) and margin (deg) of G for arrays of Icp*Kvco (A Hz/V); r1, c1, c2 broadcast with them."""
    ct = c1 + c2
    tz = r1 * c1
    tp = r1 * c1 * c2 / ct

    def mag(w):
        z = np.sqrt(1 + (w * tz) ** 2) / (w * ct * np.sqrt(1 + (w * tp) ** 2))
        return gain_a_hz * z / (16 * w)

    shape = np.broadcast(gain_a_hz, r1, c1, c2).shape
    lo = np.full(shape, math.log(2 * math.pi * 1e3))
    hi = np.full(shape, math.log(2 * math.pi * 1e11))
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        above = mag(np.exp(mid)) > 1
        lo = np.where(above, mid, lo)
        hi = np.where(above, hi, mid)
    w = np.exp(0.5 * (lo + hi))
    margin = np.degrees(np.arctan(w * tz) - np.arctan(w * tp) - w * 0.5 / ref_hz)
    return w / (2 * math.pi), margin


def score(fc_hz, margin):
    fc = fc_hz * 1e-6
    return np.minimum(np.minimum(np.log2(fc / CROSS_LOW_MHZ), np.log2(CROSS_HIGH_MHZ / fc)), (margin - MARGIN_DEG) / 20)


def evaluate(points, r1, c1, c2, fins):
    """Crossover and margin of every point at every fin count: arrays [point, fin count]."""
    fins = np.asarray(fins, float)
    unit = np.array([p["unit_ua"] for p in points])[:, None] * 1e-6
    kvco = np.array([p["kvco"] for p in points])[:, None] * 1e9
    ref = np.array([p["ref"] for p in points])[:, None] * 1e6
    rs = np.array([p["r_scale"] for p in points])[:, None]
    cs = np.array([p["c_scale"] for p in points])[:, None]
    return crossover(unit * fins[None, :] * kvco, ref, r1 * rs, c1 * cs, c2 * cs)


def groups_of(points):
    keys = sorted({(ref_range(p["ref"]), p["band"]) for p in points})
    index = {k: i for i, k in enumerate(keys)}
    return keys, np.array([index[(ref_range(p["ref"]), p["band"])] for p in points])


def group_min(values, member, count):
    out = np.full((count,) + values.shape[1:], np.inf)
    np.minimum.at(out, member, values)
    return out


def report(title, points, r1, c1, c2, trim_fins, table):
    fc, margin = evaluate(points, r1, c1, c2, trim_fins)
    print(f"## {title}")
    print(f"r1_ohm = {r1:.0f}")
    print(f"c1_pf = {c1 * 1e12:.3f}")
    print(f"c2_pf = {c2 * 1e12:.4f}")
    print("trim_fins = " + ",".join(str(int(f)) for f in trim_fins))
    print("trim_ua_nominal = " + ",".join(f"{f * UNIT_FIN_UA:.1f}" for f in trim_fins))
    for r, row in enumerate(table):
        print(f"trim_table_range{r} = " + ",".join(f"{c:02b}" for c in row))
    print("run,ref_mhz,band,kvco_ghz_per_v,trim,icp_ua,crossover_mhz,margin_deg")
    worst = dict(cmin=np.inf, cmax=0, pm=np.inf)
    for k, p in enumerate(points):
        trim = table[ref_range(p["ref"])][p["band"]]
        c, m = fc[k, trim] * 1e-6, margin[k, trim]
        worst = dict(cmin=min(worst["cmin"], c), cmax=max(worst["cmax"], c), pm=min(worst["pm"], m))
        print(f"{p['run']},{p['ref']},{p['band']},{p['kvco']:.4f},{trim:02b},{p['unit_ua'] * trim_fins[trim]:.2f},"
              f"{c:.3f},{m:.2f}")
    reset_pm = margin[:, RESET_TRIM].min()
    print(f"crossover_min_mhz = {worst['cmin']:.3f}")
    print(f"crossover_max_mhz = {worst['cmax']:.3f}")
    print(f"phase_margin_min_deg = {worst['pm']:.2f}")
    print(f"reset_trim_margin_min_deg = {reset_pm:.2f}")
    print()


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--model", required=True, help="the nskmodel binary")
    parser.add_argument("--runs", required=True, help="folder of make osc-rail's runs")
    parser.add_argument("names", nargs="+", help="the runs (conditions) to size on")
    args = parser.parse_args()
    root = pathlib.Path(__file__).resolve().parent.parent
    filt, trim_fins_built, table_built = as_built(root)
    points = read_points(args.model, pathlib.Path(args.runs), args.names, trim_fins_built, filt)
    print(f"# loop-size: {len(points)} points (kept bands at 212.5, 250 and 287.5 MHz) over runs {' '.join(args.names)}")
    print()
    report("As built", points, filt["r1"], filt["c1"], filt["c2"], trim_fins_built, table_built)

    keys, member = groups_of(points)
    fin_grid = np.arange(40, 257, 8)  # 25 to 160 uA nominal, in 5 uA steps
    combos = np.array(list(itertools.combinations(range(len(fin_grid)), 4)))
    best = None
    for r1 in np.round(np.geomspace(1.6e3, 9.1e3, 16), -1):
        for c1 in np.geomspace(6e-12, 33e-12, 12):
            for ratio in (10, 12, 14, 16, 20, 24, 30, 36):
                c2 = c1 / ratio
                fc, margin = evaluate(points, r1, c1, c2, fin_grid)
                s = group_min(score(fc, margin), member, len(keys))  # [group, fin]
                reset_ok = margin.min(axis=0) >= MARGIN_DEG  # [fin]
                chosen = s[:, combos]  # [group, combo, trim]
                worst = chosen.max(axis=2).min(axis=0)  # [combo]
                worst = np.where(reset_ok[combos[:, RESET_TRIM]], worst, -np.inf)
                k = int(np.argmax(worst))
                if best is None or worst[k] > best[0]:
                    best = (worst[k], r1, c1, c2, combos[k], chosen[:, k, :].argmax(axis=1))
    if best is None or not np.isfinite(best[0]):
        fail("no design keeps the reset trim at 50 deg at every point")
    _, r1, c1, c2, combo, picks = best
    fins = [int(fin_grid[i]) for i in combo]
    table = [[RESET_TRIM] * 16 for _ in range(3)]
    for (r, band), trim in zip(keys, picks):
        table[r][band] = int(trim)
    print(f"# search: R1 1.6 to 9.1 kohm (16 steps), C1 6 to 33 pF (12 steps), C1/C2 10 to 36, trims of 40 to 256 "
          f"sink fins in steps of 8; best worst score {best[0]:.3f}")
    report("Found", points, r1, c1, c2, fins, table)


if __name__ == "__main__":
    main()
