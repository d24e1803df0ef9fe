"""Runs each block's shortest bench at the crossing corners and writes doc/crossings.rst."""

import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

BENCHES = ["bias_startup", "opamp1_loop", "opamp2_loop", "comparator", "clockgen", "dac", "settling"]
CORNERS = ["slow", "fast_hot_low", "fast_cold", "slow_hot", "slow_bcs", "fast_wcs"]
CORNER_TEXT = {
    "slow": "ss, 1.08 V, -40 C, wcs",
    "fast_hot_low": "ff, 1.08 V, 85 C, bcs",
    "fast_cold": "ff, 1.32 V, -40 C, bcs",
    "slow_hot": "ss, 1.08 V, 85 C, wcs",
    "slow_bcs": "ss, 1.08 V, -40 C, bcs",
    "fast_wcs": "ff, 1.32 V, 85 C, wcs",
}
ROW = re.compile(r"^row (\w+), (met|missed) on the \w+: (\S+)\s*(.*?)\s*\((at (?:least|most) [^)]*)\) at (\S+)")


def run(bench, corner, out, reuse=False):
    log = out / f"{bench}_{corner}.log"
    if reuse:
        text, code = log.read_text(), 0
    else:
        folder = out / f"{bench}_{corner}"
        command = ["signoff", "sim", "sweeps/crossings.toml", bench, "--corner", corner,
                   "-j", "1", "--out", str(folder)]
        result = subprocess.run(command, capture_output=True, text=True)
        text, code = result.stdout + result.stderr, result.returncode
        log.write_text(text)
    rows = {}
    for line in text.splitlines():
        match = ROW.match(line)
        if match:
            name, verdict, figure, unit, limit, _ = match.groups()
            rows.setdefault(name, []).append((verdict, float(figure), unit, limit))
    return bench, corner, code, rows


def cell(entries):
    if not entries:
        return "no figure"
    verdict, figure, unit, _ = max(entries, key=lambda entry: entry[0] == "missed")
    text = f"{figure:.4g} {unit}".strip()
    return text if verdict == "met" else f"{text}, missed"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.rst")
    parser.add_argument("--reuse", action="store_true", help="read the logs of an earlier run")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    jobs = [(bench, corner) for bench in BENCHES for corner in CORNERS]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for bench, corner, code, rows in pool.map(lambda job: run(*job, out, args.reuse), jobs):
            results[bench, corner] = (code, rows)
            print(f"{bench} {corner}: exit {code}, rows {sorted(rows)}", flush=True)

    # ROWS IN BENCH ORDER
    names, limits, failed = [], {}, []
    for bench in BENCHES:
        for corner in CORNERS:
            code, rows = results[bench, corner]
            if not rows:
                failed.append(f"{bench} at {corner} (exit {code}, no row printed)")
            for name, entries in rows.items():
                if name not in names:
                    names.append(name)
                    limits[name] = (bench, entries[0][3])

    lines = ["Corner crossings", "================", "",
             "Each block's shortest bench was run once on the schematic at the crossings that the",
             "specification's ranges allow, besides the locked corners. This page is written by",
             "``make crossings`` (scripts/crossings.py), which prints the same figures.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Process, supply, temperature, passives"]
    for corner in CORNERS:
        lines += [f"   * - {corner}", f"     - {CORNER_TEXT[corner]}"]
    lines += ["", "A figure is the worst over the bench's cases at that corner. The settling bench runs",
              "at -40 and 85 C at every corner, as its row asks, so its slow and slow_hot figures",
              "are the same case.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Row (bench, limit)"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for name in names:
        bench, limit = limits[name]
        lines.append(f"   * - {name} ({bench}, {limit})")
        for corner in CORNERS:
            bench_rows = results[bench, corner][1]
            lines.append(f"     - {cell(bench_rows.get(name, []))}")
    misses = [f"{name} at {corner}" for name in names for corner in CORNERS
              if "missed" in cell(results[limits[name][0], corner][1].get(name, []))]
    lines += ["", "Misses: " + (", ".join(misses) if misses else "none") + ".",
              "", "Runs that printed no row: " + (", ".join(failed) if failed else "none") + ".", ""]
    pathlib.Path(args.doc).write_text("\n".join(lines))
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
