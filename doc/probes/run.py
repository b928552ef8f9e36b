"""Run the probe decks in scratch folders and print their measurements.

Usage: python3 run.py [hold|read|bitline|drift|write ...] [summary]
A case may take deck parameter overrides, e.g. bitline:t_low=2u.
"""

import concurrent.futures
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
SCRATCH = pathlib.Path("/tmp/probes_runs")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = "ihp-sg13g2"
SPICEINIT = pathlib.Path(PDK_ROOT, PDK, "libs.tech/ngspice/.spiceinit")
WORKERS = 4
SEEDS = range(1, 41)

CASES = {
    "hold": ("hold_mismatch.sp",
             [("fs_1p32_85", None), ("tt_1p08_27", None)]
             + [("fs_1p32_85", s) for s in SEEDS]
             + [("tt_1p08_27", s) for s in SEEDS]),
    "read": ("read_signal.sp",
             [(c, None) for c in ("ss_1p08_m40", "sf_1p08_85", "fs_1p08_m40", "tt_1p08_27")]
             + [("tt_1p08_27", s) for s in SEEDS]),
    "bitline": ("bitline_low.sp",
                [("fs_1p32_85", None), ("tt_1p20_27", None)]),
    "drift": ("qb_drift_states.sp",
              [(c, None) for c in ("fs_1p32_85", "ff_1p32_m40", "ss_1p08_m40", "tt_1p20_27")]),
    "write": ("partial_write.sp",
              [(c, None) for c in ("tt_1p20_27", "ss_1p08_m40", "ff_1p32_m40",
                                   "sf_1p08_85", "fs_1p32_85")]
              + [("tt_1p20_27", s) for s in SEEDS]),
}

MEASURE = re.compile(r"^([@\w.\[\]]+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?|failed)", re.M)


def corner_lines(corner, seed):
    process, supply, temperature = corner.split("_")
    library = f"mos_{process}" + ("_mismatch" if seed is not None else "")
    lines = [f".lib cornerMOSlv.lib {library}",
             f".param vdd={supply.replace('p', '.')}",
             f".temp {temperature.replace('m', '-')}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def run_one(case, deck, corner, seed, overrides):
    name = corner if seed is None else f"{corner}_seed{seed}"
    for key, value in overrides.items():
        name += f"_{key}{value}"
    folder = SCRATCH / case / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # ngspice runs two model threads unless told otherwise
    (folder / ".spiceinit").write_text(SPICEINIT.read_text() + "\nset num_threads=1\n")
    shutil.copy(HERE / "bitcell.sp", folder)
    text = (HERE / deck).read_text()
    for key, value in overrides.items():
        text, count = re.subn(rf"^\.param {key}=.*$", f".param {key}={value}", text, flags=re.M)
        if count != 1:
            raise ValueError(f"{deck} has no single .param {key}")
    (folder / deck).write_text(text)
    (folder / "corner.inc").write_text(corner_lines(corner, seed))
    environment = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK=PDK, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=1800)
    (folder / "out.txt").write_text(result.stdout + result.stderr)
    values = {}
    for key, value in MEASURE.findall(result.stdout):
        values[key] = None if value == "failed" else float(value)
    return {"corner": corner, "seed": seed, "overrides": overrides,
            "returncode": result.returncode, "values": values}


def run_case(case, overrides=None):
    deck, jobs = CASES[case]
    overrides = overrides or {}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(run_one, case, deck, corner, seed, overrides)
                   for corner, seed in jobs]
        results = [future.result() for future in futures]
    tag = "".join(f"_{k}{v}" for k, v in overrides.items())
    (SCRATCH / f"{case}{tag}.json").write_text(json.dumps(results, indent=1))
    for entry in results:
        if entry["returncode"] != 0 or not entry["values"]:
            print("failed:", case, entry["corner"], entry["seed"])
    return results


def supply(corner):
    return float(corner.split("_")[1].replace("p", "."))


def load(case):
    return json.loads((SCRATCH / f"{case}.json").read_text())


def summary_hold():
    print("hold: high-node move (mV), worst cell, and its pull-down offset (mV)")
    for corner in ("fs_1p32_85", "tt_1p08_27"):
        vdd = supply(corner)
        for sampled in (False, True):
            cells = []
            for entry in load("hold"):
                if entry["corner"] != corner or (entry["seed"] is not None) != sampled:
                    continue
                v = entry["values"]
                cells.append((vdd - v["one_q_min"], v["one_qb_max"], "one", entry["seed"],
                              v.get("@n.xone.xmn1.nsg13_lv_nmos[delvto]"),
                              v["one_q_end"] > v["one_qb_end"]))
                cells.append((vdd - v["zero_qb_min"], v["zero_q_max"], "zero", entry["seed"],
                              v.get("@n.xzero.xmn2.nsg13_lv_nmos[delvto]"),
                              v["zero_qb_end"] > v["zero_q_end"]))
            worst = max(cells)
            over = sum(cell[0] > 0.12 for cell in cells)
            offset = "" if worst[4] is None else f" offset {worst[4] * 1e3:.1f}"
            print(f"  {corner} {'mismatch' if sampled else 'nominal'}: cells {len(cells)}"
                  f" worst {worst[0] * 1e3:.1f} (stored {worst[2]}, seed {worst[3]}{offset})"
                  f" low-node rise max {max(c[1] for c in cells) * 1e3:.3f}"
                  f" over 120 mV {over} kept {sum(c[5] for c in cells)}")
            if sampled and corner == "fs_1p32_85":
                for low, high in ((-0.1, -0.04), (-0.04, -0.02), (-0.02, 0.0), (0.0, 0.1)):
                    moves = [c[0] * 1e3 for c in cells if low <= c[4] < high]
                    print(f"    offset {low * 1e3:.0f} to {high * 1e3:.0f} mV: cells {len(moves)}"
                          f" move {min(moves):.0f} to {max(moves):.0f}")


def summary_read():
    print("read: split v(bl)-v(blb) (mV) at 1, 2, 5 ns; time to 50 mV (ns); low-node rise (mV)")
    rows = load("read")
    for entry in rows:
        if entry["seed"] is not None:
            continue
        v = entry["values"]
        for state in ("one", "zero"):
            t50 = v.get(f"{state}_t50")
            t50 = "none" if t50 is None else f"{(t50 - 0.3e-9) * 1e9:.2f}"
            splits = " ".join(f"{v[f'{state}_split_{k}'] * 1e3:.1f}" for k in (1, 2, 5))
            rises = " ".join(f"{v[f'{state}_low_{k}'] * 1e3:.1f}" for k in (1, 2, 5))
            print(f"  {entry['corner']} stored {state}: split {splits} t50 {t50} rise {rises}")
    sampled = [entry["values"] for entry in rows if entry["seed"] is not None]
    for state in ("one", "zero"):
        for k in (1, 2, 5):
            splits = [abs(v[f"{state}_split_{k}"]) * 1e3 for v in sampled]
            print(f"  tt_1p08_27 mismatch stored {state} {k} ns: |split| {min(splits):.1f}"
                  f" to {max(splits):.1f}")
        t50 = max(v[f"{state}_t50"] for v in sampled)
        rise = max(v[f"{state}_low_all"] for v in sampled)
        print(f"  tt_1p08_27 mismatch stored {state}: t50 max {(t50 - 0.3e-9) * 1e9:.2f}"
              f" rise max {rise * 1e3:.1f}")


def summary_bitline():
    print("bitline low: Q drop (mV) after 10 ns, 100 ns, 1 us, 10 us; times (us)")
    for entry in load("bitline"):
        v = entry["values"]
        vdd = supply(entry["corner"])
        drops = " ".join(f"{(vdd - v[k]) * 1e3:.1f}" for k in ("q_10n", "q_100n", "q_1u", "q_10u"))
        drop = v.get("t_drop")
        recover = v.get("t_recover")
        drop = "none" if drop is None else f"{(drop - 1.1e-9) * 1e6:.2f}"
        recover = "none" if recover is None else f"{(recover - 10.0012e-6) * 1e6:.2f}"
        print(f"  {entry['corner']}: {drops} to 120 mV {drop} recovery {recover}"
              f" QB max {v['qb_max'] * 1e6:.1f} uV end drop {(vdd - v['q_end']) * 1e3:.1f}")


def summary_drift():
    print("drift: QB move from its value at 1.9 ns (mV), up, down, net at 40 ns")
    for entry in load("drift"):
        v = entry["values"]
        for state in ("zero", "one"):
            start = v[f"{state}_qb_start"]
            print(f"  {entry['corner']} stored {state}: {(v[f'{state}_qb_max'] - start) * 1e3:.1f}"
                  f" {(start - v[f'{state}_qb_min']) * 1e3:.1f} {(v[f'{state}_qb_end'] - start) * 1e3:.1f}")


def summary_write():
    print("partial write: stored value after the pulse; low-node peak (mV)")
    cells = ("driven_one", "driven_zero", "float_one", "float_zero",
             "early_one", "early_zero", "late_one", "late_zero")
    rows = load("write")
    for entry in rows:
        if entry["seed"] is not None:
            continue
        v = entry["values"]
        ends = " ".join(f"{cell}:{int(v[cell + '_end_q'] > v[cell + '_end_qb'])}" for cell in cells)
        peaks = " ".join(f"{v[cell + '_low'] * 1e3:.0f}" for cell in cells[:4])
        print(f"  {entry['corner']}: {ends} peaks {peaks}"
              f" nodes at word-line rise {v['driven_one_pulse_q']:.3f} {v['driven_one_pulse_qb']:.3f}")
    sampled = [entry["values"] for entry in rows if entry["seed"] is not None]
    for cell in cells:
        ones = sum(v[cell + "_end_q"] > v[cell + "_end_qb"] for v in sampled)
        print(f"  tt_1p20_27 mismatch {cell}: ends one {ones} of {len(sampled)}")


SUMMARIES = {"hold": summary_hold, "read": summary_read, "bitline": summary_bitline,
             "drift": summary_drift, "write": summary_write}


def main():
    SCRATCH.mkdir(exist_ok=True)
    arguments = sys.argv[1:] or list(CASES) + ["summary"]
    for argument in arguments:
        if argument == "summary":
            for case, report in SUMMARIES.items():
                if (SCRATCH / f"{case}.json").exists():
                    report()
            continue
        case, _, rest = argument.partition(":")
        overrides = dict(item.split("=") for item in rest.split(",") if item)
        results = run_case(case, overrides)
        print(case, overrides, len(results), "runs")


if __name__ == "__main__":
    main()
