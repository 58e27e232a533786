# ==============================================================================
# test_logic.py : logic bench log, cases and training result
# ==============================================================================

from pathlib import Path

import pytest

from arox import logic

CASES = Path(__file__).parent / "cases"


def _log(name="nominal", failures=(), drop=None, flags="00000000", seed=0, rms="10.212"):
    lines = [f"case {name}", f"seed = {seed}"]
    if seed:
        lines += [f"offset_rms_mv = {rms}", "offsets_clipped = 0"]
    lines += ["train_done = 1", "train_clocks = 17339", f"flags = 0x{flags}", "timeout_flags = 0", "dqs_code = 23"]
    lines += [f"latency {dq} = {dq % 3}" for dq in range(8)]
    for dq in range(8):
        for phase in range(2):
            for slicer in range(5):
                lines.append(f"code {dq} {phase} {slicer} = {10 * slicer - 20 + phase} trim {slicer - 2}")
    lines += ["word_offset trained = 55"]
    lines += [f"failure: {text}" for text in failures]
    lines += ["assertions = 0", f"failures = {len(failures)}", f"end case {name}"]
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    return "\n".join(lines) + "\n"


def test_parse_reads_every_figure():
    result = logic.parse(_log(), "nominal")
    assert result["train_clocks"] == 17339
    assert result["dqs_code"] == 23
    assert result["failures"] == 0
    assert result["latency"][4] == 1
    assert result["codes"][(3, 1, 4)] == 21
    assert result["codes"][(3, 0, 0)] == -20
    assert result["trims"][(3, 1, 0)] == -2
    assert result["flags"] == 0


def test_parse_counts_failures_and_flags():
    result = logic.parse(_log(failures=["no time-out flag", "DQ 3 words sit 2 bits from DQ 0's"],
                              flags="00000a34"), "nominal")
    assert result["failures"] == 2
    assert result["flags"] == 0xa34
    assert result["failure_lines"][1].startswith("DQ 3")


@pytest.mark.parametrize("drop", ["failures =", "assertions =", "end case", "case nominal", "flags ="])
def test_log_with_a_missing_line_fails(drop):
    with pytest.raises(logic.BenchError):
        logic.parse(_log(drop=drop), "nominal")


def test_log_of_another_case_fails():
    with pytest.raises(logic.BenchError):
        logic.parse(_log(name="skew_half"), "nominal")


def test_failure_count_must_match_its_lines():
    text = _log(failures=["a"]).replace("failures = 1", "failures = 0")
    with pytest.raises(logic.BenchError):
        logic.parse(text, "nominal")


def test_coupled_term_in_both_orders():
    nominal = logic.parse(_log(), "nominal")
    moved = logic.parse(_log(), "nominal")
    moved["codes"][(3, 1, 2)] += 5
    moved["codes"][(3, 0, 1)] -= 2
    assert logic._coupled_term(nominal, moved) == 5
    assert logic._coupled_term(moved, nominal) == 5
    # The error slicer and other DQ do not count
    moved = logic.parse(_log(), "nominal")
    moved["codes"][(3, 0, 4)] += 9
    moved["codes"][(2, 0, 0)] += 9
    assert logic._coupled_term(nominal, moved) == 0


def test_margin_samples(tmp_path):
    path = tmp_path / "margin.txt"
    path.write_text("even 0.12 0.03 1\nodd -0.1 -0.02 0\neven -0.2 -0.06 0\n")
    samples = logic._margin_samples(path)
    assert samples["even"][1] == (-0.2, -0.06, 0)
    assert samples["odd"][0][0] == pytest.approx(-0.1)
    path.write_text("even 0.12 0.03 1\n")
    with pytest.raises(logic.BenchError):
        logic._margin_samples(path)
    path.write_text("even 0.12 0.03 1\nodd x 0.03 1\n")
    with pytest.raises(ValueError):
        logic._margin_samples(path)


def test_every_case_has_its_parameter_set():
    names = [case.name for case in logic.BENCH_CASES]
    assert len(names) == len(set(names))
    for case in logic.BENCH_CASES:
        assert (CASES / f"{case.params}.txt").is_file()


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "BUILT", tmp_path / "nothing_built")
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    with pytest.raises(logic.BenchError, match="verilator"):
        logic.build(tmp_path)


def test_built_bench_needs_the_same_sources(monkeypatch, tmp_path):
    built = tmp_path / "built" / "obj"
    built.mkdir(parents=True)
    (built / "logic_tb").write_text("")
    (built / "sources.sha256").write_text("stale")
    monkeypatch.setattr(logic, "BUILT", tmp_path / "built")
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    with pytest.raises(logic.BenchError, match="verilator"):
        logic.build(tmp_path / "run")


def test_missing_sources_fail(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.sources(tmp_path)
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "arox_pkg.sv").write_text("package arox_pkg; endpackage\n")
    with pytest.raises(logic.BenchError, match="arox_model"):
        logic.sources(tmp_path)


def test_missing_reset_test_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="reset_tb"):
        logic.reset_test(tmp_path, root=tmp_path)


def test_garbled_parameter_file_stops_training(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text((CASES / "model_nominal.txt").read_text().replace("rate 1.6e+09", "rate fast"))
    with pytest.raises(ValueError):
        logic.train(path, tmp_path / "run")


def _equation_samples(params, times, shift=0.0):
    pattern = logic.prbs(7, 127 + 900, seed=1)
    lanes = {lane: pattern[9 * lane:9 * lane + 800] for lane in (2, 3, 4)}
    grid, wave = logic.superpose(params.responses, lanes[3], {"a": lanes[2], "b": lanes[4]})
    levels = logic.np.clip(logic.np.interp(times, grid, wave), -params.ctle_limit, params.ctle_limit)
    return "\n".join(f"{t:.12e} {v + shift:.9e}" for t, v in zip(times, levels)) + "\n"


def test_equation_error_known_answer(tmp_path):
    params = logic.modelparams.synthetic()
    path = logic.modelparams.write(params, tmp_path / "p.txt")
    times = 20 * params.ui + logic.np.arange(150) * 1.25e-9 + 0.3e-9
    samples = tmp_path / "samples.txt"
    samples.write_text(_equation_samples(params, times))
    assert logic.equation_error(path, samples) < 1e-7
    samples.write_text(_equation_samples(params, times, shift=1e-3))
    assert logic.equation_error(path, samples) == pytest.approx(1e-3, rel=1e-3)
    # Samples late enough that the sum starts from a later bit
    late = times + 400 * params.ui
    samples.write_text(_equation_samples(params, late))
    assert logic.equation_error(path, samples) < 1e-7
    # A swapped pair of neighbours shows
    swapped = logic.modelparams.synthetic()
    swapped.responses.neighbours = {"a": params.responses.neighbours["b"], "b": params.responses.neighbours["a"]}
    samples.write_text(_equation_samples(swapped, times))
    assert logic.equation_error(path, samples) > 1e-4


def test_equation_samples_garbled_fail(tmp_path):
    path = logic.modelparams.write(logic.modelparams.synthetic(), tmp_path / "p.txt")
    samples = tmp_path / "samples.txt"
    samples.write_text("1e-8 0.1\n" * 20)
    with pytest.raises(logic.BenchError):
        logic.equation_error(path, samples)
    samples.write_text("1e-8 0.1 7\n" * 200)
    with pytest.raises(logic.BenchError):
        logic.equation_error(path, samples)


def test_case_options_are_read_by_the_bench():
    text = (logic.ROOT / "tb" / "logic_tb.sv").read_text()
    for case in list(logic.BENCH_CASES) + logic.sweep_cases():
        for key in case.options:
            assert f'"{key}=' in text, f"{case.name}: +{key} is not read by tb/logic_tb.sv"
    # The model's noise generator takes the same seed
    assert '"seed=%d"' in (logic.ROOT / "model" / "arox_model.sv").read_text()


# ------------------------------------------------------------------------------
# Seed sweep
# ------------------------------------------------------------------------------

def _sweep_runs(failed=(), **changes):
    runs = []
    for case in logic.sweep_cases():
        seed = case.options["seed"]
        lost = (case.params, seed) in failed
        text = _log(case.name, failures=["flags 0x00000a00 after training"] if lost else (),
                    flags="00000a00" if lost else "00000000", seed=changes.get("seed", seed),
                    rms=changes.get("rms", "10.212"))
        for key, line in changes.get("replace", {}).items():
            text = text.replace(key, line)
        runs.append((case, logic.parse(text, case.name)))
    return runs


def test_sweep_covers_every_set_with_eight_seeds():
    cases = logic.sweep_cases()
    assert len({case.name for case in cases}) == len(cases)
    for name in ("model_tt_extracted", "model_ss_extracted", "model_ff_extracted", "model_nominal"):
        seeds = [case.options["seed"] for case in cases if case.params == name]
        assert len(set(seeds)) >= 8 and 0 not in seeds
        assert (CASES / f"{name}.txt").is_file()


def test_sweep_names_each_failed_seed():
    assert logic.sweep_failures(_sweep_runs()) == []
    lines = logic.sweep_failures(_sweep_runs(failed={("model_ss_extracted", 4), ("model_tt_extracted", 8)}))
    assert len(lines) == 2
    assert lines[0].startswith("seed_failure model_tt_extracted seed 8 flags 0x0a00")
    assert lines[1].startswith("seed_failure model_ss_extracted seed 4 flags 0x0a00")


@pytest.mark.parametrize("changes", [
    {"seed": 99},                                             # the bench ignored the seed
    {"rms": "4.950"},                                         # offsets drawn at half the sigma
    {"rms": "20.400"},                                        # or at twice it
    {"replace": {"offset_rms_mv = 10.212": "offset_rms_mv = nan"}},
    {"replace": {"train_clocks = 17339": "train_clocks = nan"}},
    {"replace": {"flags = 0x00000000": "flags = 0xzz"}},
])
def test_sweep_run_without_its_figures_fails(changes):
    with pytest.raises(logic.BenchError):
        logic.sweep_failures(_sweep_runs(**changes))


def _stub_tools(monkeypatch, tmp_path, fake_run):
    """The bench's build, runs, truncated-file case and reset test replaced by stand-ins."""
    monkeypatch.setattr(logic, "build", lambda folder, root=None: tmp_path / "logic_tb")
    monkeypatch.setattr(logic, "run_case", fake_run)
    monkeypatch.setattr(logic, "_garbled_case", lambda binary, folder: True)
    monkeypatch.setattr(logic, "reset_test", lambda folder, root=None: 0)


def test_bench_prints_the_sweep(monkeypatch, tmp_path, capsys):
    lost = {("model_ff_extracted", 3)}

    def fake_run(binary, folder, name, params_path, options=None, margin_path=None):
        seed = (options or {}).get("seed", 0)
        failed = (Path(params_path).stem, seed) in lost
        result = logic.parse(_log(name, failures=["flags 0x00000a00 after training"] if failed else (),
                                  flags="00000a00" if failed else "00000000", seed=seed), name)
        result["cpu_s"] = 1.0
        return result

    _stub_tools(monkeypatch, tmp_path, fake_run)
    cases = [case for case in logic.BENCH_CASES if case.name in ("beyond_reach", "extracted_ss")]
    failures = logic.bench(tmp_path, cases)
    text = capsys.readouterr().out
    assert failures == 0
    assert "seed_trainings = 32\n" in text
    assert "seed_failures = 1\n" in text
    assert "seed_failure model_ff_extracted seed 3 flags 0x0a00" in text
    assert "failures = 0\n" in text and "timeout_flags = 0\n" in text
    # Without the sweep no sweep figure is printed, so a subset run cannot pass its row
    logic.bench(tmp_path, cases, sweep=False)
    assert "seed_failures" not in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------

def _results(failed):
    return [logic.parse(_log(name, failures=["flags 0x00004a34 after training"] if name in failed else ()), name)
            for name in ("nominal", "met3_ss")]


def test_listed_miss_is_printed_but_not_counted():
    cases = [logic.Case("nominal", "model_nominal"), logic.Case("met3_ss", "model_ss_met3", listed_miss=True)]
    failures, misses, lines = logic.judge_cases(cases, [dict(r, cpu_s=1.0) for r in _results({"met3_ss"})])
    assert (failures, misses) == (0, 1)
    assert "listed_miss met3_ss: fails, not counted in failures" in lines
    assert any("flags 0x00004a34 after training" in line for line in lines)
    # An ordinary case that fails still counts, in either order of the cases
    found = [dict(r, cpu_s=1.0) for r in _results({"nominal", "met3_ss"})]
    assert logic.judge_cases(cases, found)[:2] == (1, 1)
    assert logic.judge_cases(cases[::-1], found[::-1])[:2] == (1, 1)
    found = [dict(r, cpu_s=1.0) for r in _results({"nominal"})]
    assert logic.judge_cases(cases, found)[:2] == (1, 0)
    with pytest.raises(ValueError):
        logic.judge_cases(cases, found[:1])


def test_met3_case_must_train_clean():
    case = {case.name: case for case in logic.BENCH_CASES}["met3_ss"]
    assert not case.listed_miss and case.params == "model_ss_met3" and case.options == {}


def test_bench_prints_listed_misses(monkeypatch, tmp_path, capsys):
    def fake_run(binary, folder, name, params_path, options=None, margin_path=None):
        failed = Path(params_path).stem == "model_ss_met3"
        result = logic.parse(_log(name, failures=["flags 0x00004a34 after training"] if failed else ()), name)
        result["cpu_s"] = 1.0
        return result

    _stub_tools(monkeypatch, tmp_path, fake_run)
    cases = [logic.Case("nominal", "model_nominal"), logic.Case("met3_ss", "model_ss_met3", listed_miss=True)]
    monkeypatch.setattr(logic, "equation_error", lambda params, samples: 0.0)
    assert logic.bench(tmp_path, cases, sweep=False) == 0
    text = capsys.readouterr().out
    assert "failures = 0\n" in text and "listed_misses = 1\n" in text
    assert "listed_miss met3_ss: fails" in text
    # Without a listed case no count is printed
    logic.bench(tmp_path, cases[:1], sweep=False)
    assert "listed_misses" not in capsys.readouterr().out


def test_main_takes_the_sweep_as_a_case(monkeypatch, tmp_path):
    seen = {}
    monkeypatch.setattr(logic, "bench", lambda folder, cases, sweep, jobs: seen.update(cases=cases, sweep=sweep))
    assert logic.main(["--folder", str(tmp_path), "--case", "seed_sweep"]) == 0
    assert seen == {"cases": [], "sweep": True}
    assert logic.main(["--folder", str(tmp_path), "--case", "nominal"]) == 0
    assert seen["sweep"] is False and [case.name for case in seen["cases"]] == ["nominal"]
    assert logic.main(["--folder", str(tmp_path), "--case", "no_such_case"]) == 1
