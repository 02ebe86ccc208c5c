#!/usr/bin/env python3
"""Design review runs"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/illbeatfilter.toml"
WORK = Path("build/review")
TIGHT = "gmin=1e-15 abstol=1e-15 chgtol=1e-18 vntol=1e-9 reltol=1e-4"
TIGHTER = "gmin=1e-16 abstol=1e-16 chgtol=1e-19 vntol=1e-10 reltol=1e-5"
FIGURES = re.compile(r"^(\w+) (\S+)(?: [^:]*)?: (.*)$")
PROBES = """  let i_pair_pa = 1e12*(@m.xota.xm1a.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xota.xm1b.msky130_fd_pr__pfet_01v8_lvt[id])
  let i_load_pa = 1e12*@m.xota.xm7c.msky130_fd_pr__nfet_01v8_lvt[id]
  let i_load2_pa = 1e12*@m.xota.xm8c.msky130_fd_pr__nfet_01v8_lvt[id]
  let i_shunt_pa = 1e12*@m.xota.xm5c.msky130_fd_pr__nfet_01v8_lvt[id]
  let i_shunt2_pa = 1e12*@m.xota.xm6c.msky130_fd_pr__nfet_01v8_lvt[id]
  let load_share = i_load_pa/i_pair_pa
  let one_minus_m = i_load_pa/(i_load_pa + i_shunt_pa)
  let one_minus_m2 = i_load2_pa/(i_load2_pa + i_shunt2_pa)
  echo "i_pair{$tag}_pa = $&i_pair_pa"
  echo "i_load{$tag}_pa = $&i_load_pa"
  echo "i_shunt{$tag}_pa = $&i_shunt_pa"
  echo "load_share{$tag} = $&load_share"
  echo "one_minus_m{$tag} = $&one_minus_m"
  echo "one_minus_m2{$tag} = $&one_minus_m2"
"""
KEPT_SECTIONS = ("Crossings", "Layout review runs", "Model against temperature", "Model fitted at tt and at the corner",
                 "THD at the fs crossing", "DC-gain spread over 200 samples", "Shunt ratio over 60 samples")
STANDIN = """* ibf_ota stand-in: 9.4 nS into 100 GOhm
.subckt ibf_ota inp inn out vbp vbn vdd vss
Gota vss out inp inn 9.4n
Rout out vss 100g
.ends ibf_ota
"""


def configuration(name, options=TIGHT, benches=(), cells=None):
    """A scratch configuration: the project's cells and the given benches."""
    lines = ['include = "signoff/illbeatfilter.limits.toml"', f'name = "review_{name}"', "", "[library]",
             library_cells(), 'schematic = "ip/{cell}.spice"']
    for cell, path in (cells or {}).items():
        lines += ["", "[[cell]]", f'name = "{cell}"', f'schematic = "{path}"']
    if options:
        lines += ["", "[spice]", f'options = "{options}"']
    for bench in benches:
        lines += ["", "[[bench]]"] + [f"{key} = {value}" for key, value in bench.items()]
    path = WORK / f"{name}.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def library_cells():
    """The cells line of the project's configuration."""
    found = re.search(r"^cells = \[.*\]$", (ROOT / CONFIG).read_text(), re.M)
    if not found:
        raise SystemExit(f"review: no cells line in {CONFIG}")
    return found.group(0)


def project_bench(name):
    """A bench of the project's configuration, as its keys and their TOML values."""
    text = (ROOT / CONFIG).read_text()
    for block in text.split("[[bench]]")[1:]:
        keys = dict(re.findall(r"^(\w+) = (.*)$", block, re.M))
        if keys.get("name") == f'"{name}"':
            return keys
    raise SystemExit(f"review: no bench {name} in {CONFIG}")


def variant_deck(bench, name, edit):
    """A copy of a bench's deck with one edit."""
    keys = project_bench(bench)
    text = edit((ROOT / keys["deck"].strip('"')).read_text())
    path = WORK / f"{name}.sp"
    path.write_text(text)
    return {**keys, "deck": f'"{path}"'}


def simulate(config, bench, corner="tt", at=None, tolerate=False):
    """Run one bench at one corner; return its figures and the CPU seconds it took.

    Every call simulates: signoff empties the run folder first, and nothing is read back from an
    earlier run. With tolerate, a run that prints no figures returns {"failed": its message}
    instead of stopping.
    """
    out = WORK / "out" / f"{Path(config).stem}.{bench}.{corner}{'.' + at if at else ''}"
    out.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(out)] + (["--at", at] if at else [])
    print(f"review: {' '.join(command)}", flush=True)
    start = time.monotonic()

    # Wait for this child alone, so that its rusage covers its own simulations
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    line = output.splitlines()[0] if output else ""

    # A row that the variant misses makes signoff exit 1: only a run without figures fails here
    match = FIGURES.match(line)
    figures = {}
    for item in (match.group(3).split(", ") if match else []):
        key, equals, number = item.partition("=")
        try:
            figures[key] = float(number)
        except ValueError:
            figures = {}
            break
    if not figures:
        message = output.strip()[-400:]
        if not tolerate:
            raise SystemExit(f"review: {bench} at {corner} failed: {message}")
        reason = re.search(r"failed: (.*?)(; see |$)", message, re.S)
        figures = {"failed": (reason.group(1) if reason else message).strip()}
    print(f"review:   {line[:160]}  ({cpu:.0f} s CPU, {time.monotonic() - start:.0f} s)", flush=True)
    return figures, cpu


def probed_ota_ac():
    """ota_ac with the branch currents of the OTA printed in both ranges, by device name, which only a
    schematic keeps."""
    def insert(text):
        if text.count("\n  reset\n") != 1:
            raise SystemExit("review: ota_ac has no single reset to probe after")
        return text.replace("\n  reset\n", "\n  reset\n  op\n" + PROBES)
    return variant_deck("ota_ac", "ota_ac_probed", insert)


def thd_floor():
    """thd with a second run at 3 mV, whose THD must fall about 100 times if no numerical floor sets it."""
    def insert(text):
        if text.count("\nwrdata thd.txt v(vout)\n") != 1:
            raise SystemExit("review: thd has no single 30 mV record to follow")
        return text.replace("\nwrdata thd.txt v(vout)\n", "\nwrdata thd.txt v(vout)\n"
                            "alter @vsig[sin] = [ 0.45 3m 10 ]\ntran 20u 250m 0 20u\nwrdata thd_3mv.txt v(vout)\n")
    return {**variant_deck("thd", "thd_floor", insert), "post": '"python3 -m ibf.post thd_floor"'}


def run_all(jobs, workers):
    """Run (config, bench, corner, at) jobs side by side; return their results in order."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(simulate, *job) for job in jobs]
        return [future.result() for future in futures]


def rows(workers):
    """Every review run: (finding, what was run, figures compared, verdict)."""
    WORK.mkdir(parents=True, exist_ok=True)
    probed = probed_ota_ac()
    floor = thd_floor()
    base = configuration("base", benches=[probed, floor] + [project_bench(name) for name in
                                                            ("dac", "startup", "function")])

    # Variant circuits and configurations
    standin = WORK / "ota_standin.spice"
    standin.write_text(STANDIN)
    deck = project_bench("ota_ac")
    standin_config = configuration("standin", benches=[deck], cells={"ibf_ota": str(standin)})
    gmin_config = configuration("gmin18", options=TIGHT.replace("gmin=1e-15", "gmin=1e-18"),
                                benches=[project_bench("ota_ac")])
    classic = WORK / "ibf_ota_classic.spice"
    classic.write_text(re.sub(r"(?m)^(XM[56]C) d[12] ", r"\1 vdd ", (ROOT / "ip/ibf_ota.spice").read_text()))
    classic_config = configuration("classic", benches=[probed], cells={"ibf_ota": str(classic)})
    default_config = configuration("default", options="", benches=[project_bench("ota_ac"), project_bench("dac")])
    thd_fine = variant_deck("thd", "thd_fine", lambda text: text.replace("tran 20u 250m 0 20u", "tran 2u 250m 0 2u"))
    function_fine = {**project_bench("function"), "command": '"python3 -m ibf.bench function --step 2e-6"',
                     "minutes": "150"}
    thd_fine["minutes"] = "150"
    fine_config = configuration("fine", options=TIGHTER, benches=[thd_fine, function_fine])
    unclamped = WORK / "ibf_trim_clamps_unclamped.spice"
    unclamped.write_text(re.sub(r"(?m)^(XCL\d \S+) pd ", r"\1 vss ",
                                (ROOT / "ip/ibf_trim_clamps.spice").read_text()))
    open_config = configuration("unclamped", benches=[project_bench("startup")],
                                cells={"ibf_trim_clamps": str(unclamped)})

    # Run every simulation, the longest first
    jobs = {"thd_fine": (fine_config, "thd"), "function_fine": (fine_config, "function"),
            "thd": (base, "thd"), "function": (base, "function"),
            "standin": (standin_config, "ota_ac"), "ota_ac": (base, "ota_ac"), "gmin18": (gmin_config, "ota_ac"),
            "classic": (classic_config, "ota_ac"), "ota_ac_default": (default_config, "ota_ac"),
            "dac": (base, "dac"), "dac_default": (default_config, "dac"),
            "dac_ff27": (base, "dac", "ff_hot", "temp=27"), "dac_ff11": (base, "dac", "ff_hot", "vdd=1.1"),
            "startup_tt": (base, "startup", "tt"), "startup_ss": (base, "startup", "ss_cold"),
            "open_tt": (open_config, "startup", "tt", None, True),
            "open_ss": (open_config, "startup", "ss_cold", None, True)}
    done = dict(zip(jobs, [figures for figures, _ in run_all(list(jobs.values()), workers)]))

    # R1.1 stand-in and gmin
    results = []
    gain = done["standin"]["gain_db"]
    results.append(("R1.1", "ota_ac on a stand-in OTA (9.4 nS into 100 GOhm), tt",
                    f"gain_db = {gain:.2f} (expected 59.46)", abs(gain - 59.46) <= 0.1))
    tight, low = done["ota_ac"], done["gmin18"]
    results.append(("R1.1", "ota_ac at gmin 1e-15 and 1e-18, tt",
                    f"gain_db = {tight['gain_db']:.3f} and {low['gain_db']:.3f}",
                    abs(tight["gain_db"] - low["gain_db"]) < 0.1))

    # OTA technique
    plain = done["classic"]
    results.append(("technique", "ota_ac with and without the shunt sinks (m = 0.5 and m = 0), tt",
                    f"gain_db = {tight['gain_db']:.2f} and {plain['gain_db']:.2f}, load_share = "
                    f"{tight['load_share']:.3f} and {plain['load_share']:.3f}",
                    tight["gain_db"] - plain["gain_db"] > 4))

    # R3.2 default options
    for bench, key in (("ota_ac", "gain_db"), ("dac", "ratio_0"), ("dac", "dnl_lsb")):
        tightened, loose = done[bench], done[f"{bench}_default"]
        results.append(("R3.2", f"{bench} with default options and with the options line, tt",
                        f"{key} = {loose[key]:.4g} (default) and {tightened[key]:.4g}",
                        "shows the error" if abs(loose[key] - tightened[key]) > 1e-3 * abs(tightened[key])
                        else "no difference"))

    # R2.2 dac at ff
    for job, label in (("dac_ff27", "ff, 27 C, 1.3 V"), ("dac_ff11", "ff, 70 C, 1.1 V")):
        figures = done[job]
        results.append(("R2.2", f"dac at {label}",
                        f"ratio_0 = {figures['ratio_0']:.4f}, ratio_31 = {figures['ratio_31']:.4f}, "
                        f"dnl_lsb = {figures['dnl_lsb']:.3f}", figures["dnl_lsb"] <= 0.5))

    # R1.2 tolerances and step cut by ten
    for bench, key in (("thd", "thd_pct"), ("function", "rejection_db")):
        normal, finer = done[bench], done[f"{bench}_fine"]
        change = abs(finer[key] / normal[key] - 1)
        results.append(("R1.2", f"{bench} with tolerances and step cut by 10, tt",
                        f"{key} = {normal[key]:.4g} and {finer[key]:.4g} ({100 * change:.1f} %)", change < 0.05))
    normal = done["thd"]
    results.append(("R1.2", "thd at 30 mV and at 3 mV, tt",
                    f"thd_pct = {normal['thd_pct']:.4g} and {normal['thd_3mv_pct']:.3g}",
                    normal["thd_pct"] / normal["thd_3mv_pct"] > 10))

    # R1.3 start-up with and without the clamps
    for corner, tag in (("tt", "tt"), ("ss_cold", "ss")):
        clamped, bare = done[f"startup_{tag}"], done[f"open_{tag}"]
        without = f"{bare['settle_ms']:.1f}" if "settle_ms" in bare else bare["failed"]
        results.append(("R1.3", f"startup with and without the pd clamps, {corner}",
                        f"settle_ms = {clamped['settle_ms']:.1f} with the clamps; without: {without}",
                        clamped["settle_ms"] <= 50))

    # R2.3 device listing
    for corner in ("ff_hot", "ss_cold"):
        command = [sys.executable, "-m", "ibf.oplist", "benches/filter_ac.sp", "--corner", corner,
                   "--run-dir", str(WORK / f"oplist_{corner}")]
        print(f"review: {' '.join(command)}", flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        last = result.stdout.strip().splitlines()[-1] if result.stdout.strip() else result.stderr.strip()[-200:]
        (WORK / f"oplist_{corner}.txt").write_text(result.stdout)
        if result.returncode != 0:
            raise SystemExit(f"review: oplist at {corner} failed: {last}")
        results.append(("R2.3", f"device listing of the filter at {corner} (build/review/oplist_{corner}.txt)",
                        last.replace("oplist: ", ""), "listed"))
    return results


def cpu_rows(workers):
    """CPU time of each bench of the project's configuration, one run at tt."""
    benches = re.findall(r'^name = "(\w+)"$', (ROOT / CONFIG).read_text(), re.M)
    results = run_all([(CONFIG, bench) for bench in benches], workers)
    return [(bench, cpu) for bench, (_, cpu) in zip(benches, results)]


def section_pattern(title):
    """A section of an RST document with a dash underline, up to the next section or the end."""
    return re.compile(rf"(?ms)^{re.escape(title)}\n-{{{len(title)}}}\n.*?(?=^\S[^\n]*\n[-=]{{3,}}\n|\Z)")


def replace_section(path, title, lines):
    """Put a section into a document, in place of its old one or at its end."""
    text = path.read_text() if path.is_file() else ""
    block = "\n".join(lines) + "\n"
    pattern = section_pattern(title)
    if pattern.search(text):
        text = pattern.sub(lambda _: block + "\n", text, count=1).rstrip("\n") + "\n"
    else:
        text = (text.rstrip("\n") + "\n\n" if text.strip() else "") + block
    path.write_text(text)


def rst_table(header, body):
    widths = [max(len(str(row[index])) for row in [header] + body) for index in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in body]
    return lines + [rule]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=ROOT / "doc/review_runs.rst")
    parser.add_argument("--skip-cpu", action="store_true")
    parser.add_argument("--jobs", type=int, default=4, help="simulations side by side")
    args = parser.parse_args()
    if shutil.which("signoff") is None:
        raise SystemExit("review: signoff is not on PATH")

    results = rows(args.jobs)
    verdicts = [(finding, run, figures, {True: "pass", False: "FAIL"}.get(verdict, verdict))
                for finding, run, figures, verdict in results]
    lines = ["Design review runs", "==================", "",
             "Generated by scripts/review_runs.py (``make review``) from schematic runs of",
             "``signoff sim`` at one corner each; do not edit by hand.", ""]
    lines += rst_table(("finding", "run", "figures", "result"), verdicts)
    if not args.skip_cpu:
        table = cpu_rows(args.jobs)
        lines += ["", "CPU time at tt", "--------------", "",
                  "One ``signoff sim`` run of each bench at tt on one thread, no mismatch samples, with",
                  "user and system time of the whole process tree.", ""]
        lines += rst_table(("bench", "CPU s"), [(bench, f"{cpu:.0f}") for bench, cpu in table])

    # Keep the sections that other scripts write
    old = args.output.read_text() if args.output.is_file() else ""
    for title in KEPT_SECTIONS:
        kept = section_pattern(title).search(old)
        if kept:
            lines += [""] + kept.group(0).rstrip("\n").splitlines()
    args.output.write_text("\n".join(lines) + "\n")
    print(f"review: wrote {args.output}")


if __name__ == "__main__":
    main()
