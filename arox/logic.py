# ==============================================================================
# logic.py : arox_byte trained on the model, bench cases and training
# ==============================================================================

import argparse
import hashlib
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from arox import modelparams
from arox.prbs import prbs
from arox.responses import superpose

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LANE_DQ = 3
SLICER_NAMES = modelparams.SLICERS


class BenchError(RuntimeError):
    """The bench could not run or its log could not be read."""


@dataclass
class Case:
    name: str
    params: str
    options: dict = field(default_factory=dict)
    listed_miss: bool = False


# Every case of the bench; the expectation of each sits in tb/logic_tb.sv through its options
BENCH_CASES = (
    Case("nominal",         "model_nominal", {}),
    Case("beyond_reach",    "model_reach",   {"hold_dqs": 96, "expect_timeout": 1, "expect_flags": 1 << 2}),
    Case("clamp_20",        "model_nominal", {"clamp": 20, "expect_timeout": 1, "expect_flags": 1 << 2}),
    Case("stuck_low",       "model_nominal", {"stuck_low": 1 << 3, "expect_timeout": 1}),
    Case("stuck_high",      "model_nominal", {"stuck_high": 1 << 5, "expect_timeout": 1}),
    Case("dqs_stopped",     "model_nominal", {"dqs_stop": 2, "expect_timeout": 1}),
    Case("every_timeout",   "model_nominal", {"dqs_stop": 1, "expect_timeout": 1, "expect_all_steps": 1}),
    Case("centre_near_0",   "model_early",   {}),
    Case("skew_quarter",    "model_nominal", {"skew_ps": 156}),
    Case("skew_half",       "model_nominal", {"skew_ps": 312}),
    Case("skew_three_q",    "model_nominal", {"skew_ps": 469}),
    Case("one_phase",       "model_nominal", {"same_phase": 1, "allow_flags": 1 << 10}),
    Case("dqs_step_assert", "model_nominal", {"jump": 1, "expect_assertions": 2}),
    Case("word_phase_1g6",  "model_nominal", {"word_phase_ps": 3217}),
    Case("rate_2g",         "model_2g",      {"word_phase_ps": 1733}),
    Case("code_write",      "model_nominal", {"code_write": 1}),
    Case("trims",           "model_offsets", {"trims": 1}),
    Case("divider_lag",     "model_nominal", {"lag_mask": 1 << 2}),
    Case("extra_edge",      "model_nominal", {"extra_edge": 1}),
    Case("extracted_ss",    "model_ss_extracted", {}),
    Case("met3_ss",         "model_ss_met3",      {}),
)

# Nominal trainings of the seed sweep: noise, jitter and slicer offsets of each seed at each set
SEED_SETS = ("model_tt_extracted", "model_ss_extracted", "model_ff_extracted", "model_nominal")
SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)
# The bench draws 80 offsets of 10 mV sigma a seed; their rms lies within 7 to 13 mV unless the draw is wrong
OFFSET_RMS_MV = (7.0, 13.0)
SWEEP = "seed_sweep"
JOBS = 2


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def sources(root=ROOT):
    rtl = root / "rtl"
    package = rtl / "arox_pkg.sv"
    if not package.is_file():
        raise BenchError(f"no {package}")
    others = sorted(path for path in rtl.glob("*.sv") if path != package)
    model = [root / "model" / "arox_model_pkg.sv", root / "model" / "arox_model.sv"]
    bench = [root / "tb" / "logic_tb.sv"]
    files = [package, model[0]] + others + [model[1]] + bench
    for path in files:
        if not path.is_file():
            raise BenchError(f"no {path}")
    return files


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def _run(command, cwd, log):
    """Run a tool, keep its output in log, and return (exit code, text)."""
    code, text, _ = _run_timed(command, cwd, log)
    return code, text


def _run_timed(command, cwd, log):
    """Run a tool and return (exit code, text, CPU seconds of that process alone).

    The process is reaped with wait4, so that its CPU time stays its own while other runs go side by side.
    """
    process = subprocess.Popen(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = process.stdout.read()
    process.stdout.close()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    Path(log).write_text(text)
    return process.returncode, text, usage.ru_utime + usage.ru_stime


BUILT = Path("build") / "logic"


def build(folder, root=ROOT):
    """Verilate and compile the bench into folder, unless make built the same sources already.

    make all builds the bench once into build/logic; a run folder gets its own build only when the
    sources differ from those, as under a planted fault.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = sources(root)
    digest = hashlib.sha256()
    for path in files:
        digest.update(path.name.encode() + path.read_bytes())
    built = root / BUILT / "obj"
    if (built / "logic_tb").is_file() and (built / "sources.sha256").is_file() \
            and (built / "sources.sha256").read_text() == digest.hexdigest():
        return built / "logic_tb"
    binary = folder / "obj" / "logic_tb"
    stamp = folder / "obj" / "sources.sha256"
    if binary.is_file() and stamp.is_file() and stamp.read_text() == digest.hexdigest():
        return binary
    shutil.rmtree(folder / "obj", ignore_errors=True)
    command = [_tool("verilator"), "--binary", "--timing", "-j", "2", "--timescale", "1ps/1fs",
               "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", "logic_tb",
               "--Mdir", str(folder / "obj"), "-o", "logic_tb",
               # The model's sample loops call Verilator's compare helpers, which -Os leaves out of line
               "-MAKEFLAGS", "OPT_FAST=-O2 OPT_GLOBAL=-O2"] + [str(path) for path in files]
    code, text = _run(command, folder, folder / "build.log")
    if code != 0 or not binary.is_file():
        raise BenchError(f"the bench did not build (see {folder / 'build.log'}): "
                         + "\n".join(line for line in text.splitlines() if "%Error" in line)[:2000])
    stamp.write_text(digest.hexdigest())
    return binary


# ------------------------------------------------------------------------------
# One run and its log
# ------------------------------------------------------------------------------

SCALARS = ("train_done", "train_clocks", "timeout_flags", "dqs_code", "seed", "offsets_clipped", "assertions",
           "failures")


def parse(text, name):
    """Figures of one case's log; BenchError for a log that lacks any of them."""
    if not re.search(rf"^case {name}$", text, re.M) or not re.search(rf"^end case {name}$", text, re.M):
        raise BenchError(f"case {name}: the log has no start or end line")
    result = {"failure_lines": re.findall(r"^failure: (.*)$", text, re.M)}
    for key in SCALARS:
        found = re.findall(rf"^{key} = (-?\d+)$", text, re.M)
        if key in ("assertions", "failures"):
            if len(found) != 1:
                raise BenchError(f"case {name}: no single line '{key} = N'")
        if found:
            result[key] = int(found[-1])
    flags = re.findall(r"^flags = 0x([0-9a-fA-F]{8})$", text, re.M)
    if flags:
        result["flags"] = int(flags[-1], 16)
    result["latency"] = {int(dq): int(value) for dq, value in re.findall(r"^latency (\d) = (-?\d+)$", text, re.M)}
    result["codes"] = {}
    result["trims"] = {}
    for dq, phase, slicer, code, trim in re.findall(r"^code (\d) (\d) (\d) = (-?\d+) trim (-?\d+)$", text, re.M):
        key = (int(dq), int(phase), int(slicer))
        result["codes"][key] = int(code)
        result["trims"][key] = int(trim)
    spread = re.findall(r"^offset_rms_mv = (\d+\.\d+)$", text, re.M)
    if spread:
        result["offset_rms_mv"] = float(spread[-1])
    offsets = re.findall(r"^word_offset trained = (-?\d+)$", text, re.M)
    if offsets:
        result["word_offset"] = int(offsets[0])
    if "train_clocks" in result and "flags" not in result:
        raise BenchError(f"case {name}: training ended with no flags line")
    if result["failures"] != len(result["failure_lines"]):
        raise BenchError(f"case {name}: {result['failures']} failures counted and "
                         f"{len(result['failure_lines'])} listed")
    return result


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_case(binary, folder, name, params_path, options=None, margin_path=None):
    """Run one case and return its parsed figures, with cpu_s."""
    folder = Path(folder)
    command = [str(binary), f"+params={params_path}", f"+case={name}"]
    command += [f"+{key}={value}" for key, value in (options or {}).items()]
    if margin_path is not None:
        command.append(f"+margin={margin_path}")
    code, text, cpu = _run_timed(command, folder, folder / f"{name}.log")
    if code != 0:
        raise BenchError(f"case {name} stopped with exit code {code} (see {folder / (name + '.log')})")
    result = parse(text, name)
    result["cpu_s"] = cpu
    return result


# ------------------------------------------------------------------------------
# Training for the lane
# ------------------------------------------------------------------------------

def _margin_samples(path):
    samples = {"even": [], "odd": []}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 4 or fields[0] not in samples:
            raise BenchError(f"{path} line {number} is not a margin sample")
        samples[fields[0]].append((float(fields[1]), float(fields[2]), int(fields[3])))
    if not samples["even"] or not samples["odd"]:
        raise BenchError(f"{path} holds no margin samples of both phases")
    return samples


def train(params_path, folder, root=ROOT, strict=True):
    """One nominal training on a parameter file; the result for the transistor lane's DQ.

    codes and trims are DAC codes by phase and slicer. margin_samples holds, for each phase, 1000
    samples after training of (CTLE output, DAC threshold of the selected slicer's code, decision),
    in volts; the slicer offset is not in either voltage. A training that ends with failures raises,
    unless strict is False, which returns them with the codes that training left.
    """
    params_path = Path(params_path).resolve()
    modelparams.read(params_path)
    folder = Path(folder)
    binary = build(folder, root)
    margin = folder / "margin_samples.txt"
    result = run_case(binary, folder, "train", params_path, {}, margin_path=margin)
    if result["failures"] and strict:
        raise BenchError("training failed: " + "; ".join(result["failure_lines"]))
    codes = {phase: {slicer: result["codes"][(LANE_DQ, number, index)]
                     for index, slicer in enumerate(SLICER_NAMES)}
             for number, phase in enumerate(modelparams.PHASES)}
    trims = {phase: {slicer: result["trims"][(LANE_DQ, number, index)]
                     for index, slicer in enumerate(SLICER_NAMES)}
             for number, phase in enumerate(modelparams.PHASES)}
    return {"dqs_code": result["dqs_code"], "latency_ui": result["latency"][LANE_DQ],
            "word_order": "even_first", "codes": codes, "trims": trims,
            "train_clocks": result["train_clocks"], "flags": result["flags"],
            "failures": result["failures"], "failure_lines": result["failure_lines"],
            "margin_samples": _margin_samples(margin), "cpu_s": result["cpu_s"]}


# ------------------------------------------------------------------------------
# Reset test in Icarus
# ------------------------------------------------------------------------------

def reset_test(folder, root=ROOT):
    folder = Path(folder)
    bench = root / "tb" / "reset_tb.sv"
    if not bench.is_file():
        raise BenchError(f"no {bench}")
    rtl = root / "rtl"
    files = [rtl / "arox_pkg.sv"] + sorted(path for path in rtl.glob("*.sv") if path.name != "arox_pkg.sv")
    binary = folder / "reset_tb.vvp"
    code, text = _run([_tool("iverilog"), "-g2012", "-o", str(binary)] + [str(path) for path in files]
                      + [str(bench)], folder, folder / "reset_build.log")
    if code != 0:
        raise BenchError(f"the reset test did not compile: {text[:2000]}")
    code, text = _run([_tool("vvp"), "-n", str(binary)], folder, folder / "reset.log")
    found = re.findall(r"^unknown_outputs = (\d+)$", text, re.M)
    if code != 0 or len(found) != 1:
        raise BenchError(f"the reset test printed no single 'unknown_outputs = N' (exit code {code})")
    return int(found[0])


# ------------------------------------------------------------------------------
# Whole bench
# ------------------------------------------------------------------------------

def _garbled_case(binary, folder):
    """A parameter file cut short must stop the model before it trains."""
    text = (CASES / "model_nominal.txt").read_text().splitlines()
    cut = folder / "model_truncated.txt"
    cut.write_text("\n".join(line for line in text if not line.startswith("sample_delay")) + "\n")
    command = [str(binary), f"+params={cut}", "+case=truncated"]
    code, output = _run(command, folder, folder / "truncated.log")
    return code != 0 and "parameter file" in output and "end case" not in output


PRBS_SPACING = 9
SAMPLE_TOLERANCE = 1e-5


def equation_error(params_path, samples_path, dq=LANE_DQ):
    """Largest difference between the model's CTLE samples of one DQ and arox.responses.superpose, in volts.

    DQ i sends bit n of PRBS7 (seed 1) at (n + 9 i) modulo 127 from time 0; its neighbours inside the
    byte are DQ i - 1 and i + 1. The samples must fall after training, with cal released.
    """
    params = modelparams.read(params_path)
    rows = []
    for number, line in enumerate(Path(samples_path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise BenchError(f"{samples_path} line {number} is not a sample")
        rows.append((float(fields[0]), float(fields[1])))
    if len(rows) < 100:
        raise BenchError(f"{samples_path} holds {len(rows)} samples, fewer than 100")
    if not 1 <= dq <= 6:
        raise ValueError("the check needs a DQ with both neighbours inside the byte")
    times = np.array([row[0] for row in rows])
    levels = np.array([row[1] for row in rows])

    # Superpose from a bit well before the first sample; the model holds a settled neighbour at its
    # rising edge's final value, so that value is added for a neighbour that starts high
    first = max(0, int(times.min() / params.ui) - 100)
    count = int(times.max() / params.ui) + 40 - first
    pattern = np.tile(prbs(7, 127, seed=1), (first + count) // 127 + 3)

    def bits(lane):
        start = first + (PRBS_SPACING * lane) % 127
        return pattern[start:start + count]

    neighbours = {"a": bits(dq - 1), "b": bits(dq + 1)}
    grid, wave = superpose(params.responses, bits(dq), neighbours)
    for name, sent in neighbours.items():
        wave += sent[0] * params.responses.neighbours[name][0][-1]
    expected = np.clip(np.interp(times - first * params.ui, grid, wave), -params.ctle_limit,
                       params.ctle_limit)
    return float(np.max(np.abs(expected - levels)))


def _coupled_term(nominal, one_phase):
    """Largest threshold change of the lane's DQ between distinct phases and one phase, in codes."""
    changes = []
    for phase in range(2):
        for slicer in range(4):
            key = (LANE_DQ, phase, slicer)
            changes.append(abs((one_phase["codes"][key] - one_phase["trims"][key])
                               - (nominal["codes"][key] - nominal["trims"][key])))
    return max(changes)


def sweep_cases(sets=SEED_SETS, seeds=SEEDS):
    return [Case(f"{name}_seed{seed}", name, {"seed": seed}) for name in sets for seed in seeds]


def sweep_failures(runs):
    """Lines naming every failed training of the sweep, from (case, result) pairs.

    A run whose log lacks its training figures, or that ran on another seed, is an error, not a pass.
    """
    lines = []
    for case, result in runs:
        missing = [key for key in ("seed", "train_done", "train_clocks", "flags", "offset_rms_mv", "offsets_clipped")
                   if key not in result]
        if missing:
            raise BenchError(f"case {case.name}: no {', '.join(missing)} in its log")
        if result["seed"] != case.options["seed"]:
            raise BenchError(f"case {case.name}: ran on seed {result['seed']}, not {case.options['seed']}")
        if not OFFSET_RMS_MV[0] <= result["offset_rms_mv"] <= OFFSET_RMS_MV[1]:
            raise BenchError(f"case {case.name}: slicer offsets drawn with {result['offset_rms_mv']} mV rms")
        if result["failures"]:
            lines.append(f"seed_failure {case.params} seed {case.options['seed']} flags 0x{result['flags']:04x}: "
                         + "; ".join(result["failure_lines"]))
    return lines


def run_all(binary, folder, cases, jobs=JOBS, extra=None):
    """Run the cases in at most jobs processes; results in the order of cases."""
    extra = extra or {}

    def one(case):
        options = dict(case.options)
        options.update(extra.get(case.name, {}))
        return run_case(binary, folder, case.name, CASES / f"{case.params}.txt", options)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(one, case) for case in cases]
        return [future.result() for future in futures]


def _case_line(name, result):
    return (f"case {name:26s} failures {result['failures']:2d}  train_clocks "
            f"{result.get('train_clocks', 0):6d}  timeout_flags {result.get('timeout_flags', 0)}  "
            f"flags 0x{result.get('flags', 0):04x}  dqs_code {result.get('dqs_code', 0):3d}  "
            f"cpu_s {result['cpu_s']:.1f}")


def judge_cases(cases, found):
    """Failed cases and listed misses, and the lines that print them, from cases and their results."""
    failures, misses, lines = 0, 0, []
    for case, result in zip(cases, found, strict=True):
        failed = result["failures"] > 0
        if case.listed_miss:
            misses += failed
            state = "fails" if failed else "trains clean"
            lines.append(f"listed_miss {case.name}: {state}, not counted in failures")
        else:
            failures += failed
        lines.append(_case_line(case.name, result))
        lines += [f"    {line}" for line in result["failure_lines"]]
    return failures, misses, lines


def bench(folder, cases=BENCH_CASES, root=ROOT, sweep=True, jobs=JOBS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = _children_cpu()
    binary = build(folder, root)
    print(f"build_cpu_s = {_children_cpu() - start:.1f}")
    for path in CASES.glob("model_*.txt"):
        modelparams.read(path)

    seeded = sweep_cases() if sweep else []
    found = run_all(binary, folder, list(cases) + seeded, jobs,
                    {"nominal": {"equations": folder / "equation_samples.txt"}})
    results = {case.name: result for case, result in zip(cases, found)}
    failures, misses, lines = judge_cases(cases, found[:len(cases)])
    for line in lines:
        print(line)

    # Seed sweep
    runs = list(zip(seeded, found[len(cases):]))
    for case, result in runs:
        print(_case_line(case.name, result))
    lost = sweep_failures(runs)
    for line in lost:
        print(line)

    # The model's channel sum against the Python superposition of the same bits
    if "nominal" in results:
        error = equation_error(CASES / "model_nominal.txt", folder / "equation_samples.txt")
        print(f"equation_error_uv = {error * 1e6:.3f}")
        if error > SAMPLE_TOLERANCE:
            failures += 1
            print("    failure: the model's CTLE samples differ from arox.responses.superpose")

    # Codes trained with one phase on every DQ carry the coupled term; distinct phases do not
    if "nominal" in results and "one_phase" in results and not results["one_phase"]["failures"]:
        change = _coupled_term(results["nominal"], results["one_phase"])
        print(f"one_phase_code_change = {change}")
        if change < 2:
            failures += 1
            print("    failure: the codes trained with one phase on every DQ match those of distinct phases")

    if not _garbled_case(binary, folder):
        failures += 1
        print("case truncated_params: the model ran on a parameter file with a missing line")
    else:
        print("case truncated_params: stopped at load, as expected")

    unknown = reset_test(folder, root)
    # A summary figure is printed only by the case that makes it, so a subset run cannot pass its row
    print(f"failures = {failures}")
    if any(case.listed_miss for case in cases):
        print(f"listed_misses = {misses}")
    print(f"unknown_outputs = {unknown}")
    if "beyond_reach" in results:
        print(f"timeout_flags = {results['beyond_reach']['timeout_flags']}")
    if "nominal" in results:
        print(f"train_clocks = {results['nominal']['train_clocks']}")
    if runs:
        print(f"seed_trainings = {len(runs)}")
        print(f"seed_failures = {len(lost)}")
    print(f"cpu_s = {_children_cpu() - start:.1f}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="arox_byte trained on the real-number model")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR or build/logic)")
    parser.add_argument("--case", action="append", help=f"run only these cases ({SWEEP} for the seed sweep)")
    parser.add_argument("--jobs", type=int, default=JOBS, help="trainings side by side")
    parser.add_argument("--train", help="one nominal training on this parameter file")
    parser.add_argument("--build", action="store_true", help="only build the bench into build/logic")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        if arguments.build:
            print(f"bench = {build(ROOT / BUILT)}")
            return 0
        if arguments.train:
            result = train(arguments.train, folder)
            for key in ("dqs_code", "latency_ui", "word_order", "train_clocks", "flags", "cpu_s"):
                print(f"{key} = {result[key]}")
            for phase, codes in result["codes"].items():
                print(f"codes {phase} = " + " ".join(f"{slicer}:{code}" for slicer, code in codes.items()))
            return 0
        cases, sweep = BENCH_CASES, True
        if arguments.case:
            cases = [case for case in BENCH_CASES if case.name in arguments.case]
            sweep = SWEEP in arguments.case
            if len(cases) + sweep != len(set(arguments.case)):
                raise BenchError(f"unknown case among {arguments.case}")
        bench(folder, cases, sweep=sweep, jobs=arguments.jobs)
    except (BenchError, ValueError, FileNotFoundError) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
