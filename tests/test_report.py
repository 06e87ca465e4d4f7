import math

import pytest

from clinc.report import ReportError, noise_means, noise_shares, reference_errors, worst_of


def written(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    return path


def test_reference_errors_against_a_hand_calculation(tmp_path):
    path = written(tmp_path, "cell,own_ps,kit_ps\ninv,110,100\ninv,45,50\n")
    assert reference_errors(path) == pytest.approx([10.0, -10.0])


@pytest.mark.parametrize("text, message", [
    ("cell,own_ps\ninv,110\n", "lack"),
    ("cell,own_ps,kit_ps\ninv,abc,100\n", "cannot read"),
    ("cell,own_ps,kit_ps\ninv,110,0\n", "zero"),
    ("cell,own_ps,kit_ps\n", "no rows"),
])
def test_garbled_reference_table_fails(tmp_path, text, message):
    with pytest.raises(ReportError, match=message):
        reference_errors(written(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        reference_errors(tmp_path / "reference.tt.csv")


def noise_rows(tmp_path):
    from clinc.verify import Row, write_rows

    def row(table, band, error, bound, unit="V"):
        return Row("sky130", "tt", "inv", "noise", table, "A-Y rest low", "", 0.5, 0.5, error, bound, unit, band,
                   True, "", "d")

    path = tmp_path / "noise.csv"
    write_rows(path, [row("noise_immunity_low", "accuracy", 0.01, 0.02), row("noise_immunity_low", "accuracy", -0.004, 0.02),
                      row("noise_immunity_low", "dc", 0.003, 0.015), row("noise_immunity_low", "narrow", -0.02, 0.0),
                      row("propagated_noise_height_high", "safe", 0.03, 0.015),
                      row("propagated_noise_width_high", "accuracy", 2e-12, 5e-12, "s"),
                      row("propagated_noise_height_high", "accuracy", None, None)])
    return path


def test_noise_shares_by_kind_and_band(tmp_path):
    shares = noise_shares(noise_rows(tmp_path))
    assert shares[("immunity", "accuracy")] == pytest.approx([0.5, -0.2])
    assert shares[("immunity", "dc")] == pytest.approx([0.2])
    assert shares[("immunity", "narrow")] == pytest.approx([-20.0])
    assert shares[("height", "safe")] == pytest.approx([2.0])
    assert shares[("width", "accuracy")] == pytest.approx([0.4])
    assert math.isnan(shares[("height", "accuracy")][0])


def test_signed_means_against_a_hand_calculation(tmp_path):
    means = noise_means(noise_rows(tmp_path))
    assert means[("immunity", "accuracy")] == pytest.approx(3.0)
    assert means[("width", "accuracy")] == pytest.approx(2.0)
    assert ("height", "accuracy") not in means


def test_garbled_noise_rows_fail(tmp_path):
    path = written(tmp_path, "table,error,bound\nnoise_immunity_low,0.01,0.02\n")
    with pytest.raises(ReportError, match="header"):
        noise_shares(path)
    with pytest.raises(ReportError, match="no rows"):
        noise_means(tmp_path / "missing.csv")


@pytest.mark.parametrize("values", [[0.3, -0.8], [-0.8, 0.3]])
def test_worst_error_either_way_in_both_orders(values):
    assert worst_of("accuracy", values) == -0.8


@pytest.mark.parametrize("values", [[0.3, -0.8], [-0.8, 0.3]])
def test_most_below_the_run_on_the_safe_side_in_both_orders(values):
    assert worst_of("safe", values) == -0.8


@pytest.mark.parametrize("values", [[-30.0, -5.0], [-5.0, -30.0]])
def test_least_margin_in_both_orders(values):
    assert worst_of("narrow", values) == -5.0
