import pytest

from empac import spread

HEADER = "row,where,value,unit,netlist\n"


def values_file(path, mean="-0.8", sigma="2.0", mean_count=32, sigma_count=32):
    path.write_text(HEADER
                    + f'offset_mean_before_cal,"tt sweep_code=32, mean of {mean_count} samples",{mean},mV,schematic\n'
                    + f'offset_sigma_before_cal,"tt sweep_code=32, sigma of {sigma_count} samples",{sigma},mV,schematic\n')
    return path


# CHI-SQUARE
@pytest.mark.parametrize("probability, dof, table", [(0.025, 31, 17.539), (0.975, 31, 48.232), (0.975, 1, 5.0239),
                                                     (0.025, 10, 3.2470), (0.975, 10, 20.483)])
def test_quantiles_match_the_table(probability, dof, table):
    assert spread.chi_square_quantile(probability, dof) == pytest.approx(table, rel=2e-4)


def test_interval_of_32_samples():
    low, high = spread.sigma_interval(2.0, 32)
    assert low == pytest.approx(1.6034, rel=1e-3)
    assert high == pytest.approx(2.6590, rel=1e-3)


def test_sample_range_is_the_interval_turned_round():
    low, high = spread.sample_range(1.88, 32)
    assert low == pytest.approx(1.88 * 0.75207, rel=1e-3)
    assert high == pytest.approx(1.88 * 1.24735, rel=1e-3)
    assert spread.sigma_interval(high, 32)[0] == pytest.approx(1.88)


def test_no_quantile_outside_its_range():
    with pytest.raises(spread.SpreadError):
        spread.chi_square_quantile(1.0, 31)
    with pytest.raises(spread.SpreadError):
        spread.chi_square_quantile(0.5, 0)


# SIGNOFF ROWS
def test_rows_keep_their_sign_and_count(tmp_path):
    assert spread.read_rows(values_file(tmp_path / "values.csv")) == (32, pytest.approx(-0.8), pytest.approx(2.0))


@pytest.mark.parametrize("change", [{"sigma": "nan"}, {"sigma": "x"}, {"sigma": "0"}, {"mean": ""}, {"sigma_count": 16},
                                    {"mean_count": 1, "sigma_count": 1}])
def test_garbled_rows_fail(tmp_path, change):
    with pytest.raises(spread.SpreadError):
        spread.read_rows(values_file(tmp_path / "values.csv", **change))


def test_missing_row_or_file_fails(tmp_path):
    path = values_file(tmp_path / "values.csv")
    path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n")
    with pytest.raises(spread.SpreadError):
        spread.read_rows(path)
    with pytest.raises(spread.SpreadError):
        spread.read_rows(tmp_path / "absent.csv")


def test_verdict_against_the_model(tmp_path, capsys):
    path = values_file(tmp_path / "values.csv", sigma="2.22")
    assert spread.main([str(path), "--model-sigma", "1.88"]) == 0
    assert "gap_shown = 0" in capsys.readouterr().out
    assert spread.main([str(path), "--model-sigma", "1.5"]) == 0
    assert "gap_shown = 1" in capsys.readouterr().out
    assert spread.main([str(tmp_path / "absent.csv")]) == 1
