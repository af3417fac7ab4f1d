import pytest

from jarasyncsar import crossings
from jarasyncsar.crossings import CASES, FIGURES, CrossingError, check_source, read_figures, table

LIMITS = {
    "sampling.error_mv": ("sampling_error", None, 2.2),
    "sampling.stress_peak_v": ("sampler_stress", None, 1.95),
    "sequencer.bad_stores": ("sequencer_order", None, 0),
}


def write_logs(folder, stress="1.9406", schematic="sar_sampler, sar_cdac"):
    for case in CASES:
        for bench, names in FIGURES.items():
            values = {name: "0.5" for name in names}
            if bench == "sampling":
                values["stress_peak_v"] = stress
            if bench == "sequencer":
                values["bad_stores"] = "0"
            line = ", ".join(f"{name}={value}" for name, value in values.items())
            text = (f"{bench} {case.corner}: close1=1e-08..2e-08, {line}\nrow x, met on the schematic\n"
                    f"Not a sign-off. Schematic of {schematic}; runs in build/x\n")
            (folder / f"{case.name}-{bench}.log").write_text(text)


def test_known_logs_give_known_table(tmp_path):
    write_logs(tmp_path)
    text = table(tmp_path, LIMITS)
    assert text.count("   * - ") == 1 + len(CASES) * len(FIGURES)
    assert "error_mv 0.5, stress_peak_v 1.941" in text
    assert "met (sampling_error), met (sampler_stress)" in text
    assert "met (sequencer_order), no row" in text
    assert "``signoff sim signoff/sar_adc.toml sampling --corner ss --at temp=105 --samples 0 -j 2``" in text


def test_figure_over_its_row_is_not_met(tmp_path):
    write_logs(tmp_path, stress="1.9633")
    assert "not met (sampler_stress)" in table(tmp_path, LIMITS)


def test_nan_is_not_met(tmp_path):
    write_logs(tmp_path, stress="nan")
    assert "not met (sampler_stress)" in table(tmp_path, LIMITS)


def test_garbled_line_fails():
    names = ["error_mv"]
    assert read_figures("sampling ss: turnoff_ns=0.1..0.2, error_mv=0.5\n", "sampling", names) == {"error_mv": 0.5}
    with pytest.raises(CrossingError):
        read_figures("sampling ss: error_mv=0.5, stress_peak_v\n", "sampling", names)
    with pytest.raises(CrossingError):
        read_figures("sampling ss: error_mv=half\n", "sampling", names)
    with pytest.raises(CrossingError):
        read_figures("sampling ss: error_mv=0.4..0.5\n", "sampling", names)
    with pytest.raises(CrossingError):
        read_figures("sampling ss: error_mv=0.5\nsampling ss: error_mv=0.6\n", "sampling", names)


def test_missing_log_or_figure_fails(tmp_path):
    write_logs(tmp_path)
    (tmp_path / "slow_hot-noise.log").write_text("noise ss temp=105.0: density_nv=12\n")
    with pytest.raises(CrossingError):
        table(tmp_path, LIMITS)
    (tmp_path / "slow_hot-noise.log").unlink()
    with pytest.raises(CrossingError):
        table(tmp_path, LIMITS)


def test_schematic_core_fails(tmp_path):
    write_logs(tmp_path, schematic="sar_sampler, sar_cdac, sar_comparator, sar_sequencer")
    with pytest.raises(CrossingError):
        table(tmp_path, LIMITS)


def test_source_line_is_read():
    check_source("x\nNot a sign-off. Schematic of sar_cdac; runs in build/x\n", "dac_weights")
    check_source("Not a sign-off. Configured netlists; runs in build/x\n", "sequencer")
    with pytest.raises(CrossingError):
        check_source("Not a sign-off. Schematic of sar_sequencer; runs in build/x\n", "sequencer")
    with pytest.raises(CrossingError):
        check_source("sequencer tt: bad_stores=0\n", "sequencer")


def test_rows_skip_sampled_and_stretch_rows(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text(
        '[[spec]]\nname = "dnl"\nfigure = "dac_weights.max_dnl_lsb"\nmax = 0.5\n'
        '[[spec]]\nname = "dnl_mismatch"\nfigure = "dac_weights.max_dnl_lsb"\nmax = 0.5\nsamples = 20\n'
        '[[spec]]\nname = "offset"\nfigure = "comparator.offset_mv"\nstretch = true\n'
    )
    assert crossings.rows([config]) == {"dac_weights.max_dnl_lsb": ("dnl", None, 0.5)}


def test_lines_at_a_row_input_common_mode_are_not_the_case():
    names = ["error_mv"]
    text = ("sampling ss temp=-40.0: error_mv=0.45\n"
            "sampling ss follow_codes=1 incm_v=1.0 temp=-40.0: error_mv=0.46\n")
    assert read_figures(text, "sampling", names) == {"error_mv": 0.45}
    with pytest.raises(CrossingError):
        read_figures("sampling ss incm_v=1.0: error_mv=0.46\n", "sampling", names)
