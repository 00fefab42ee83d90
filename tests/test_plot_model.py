import pytest

from benches import plot_model

FIGURES = dict(
    sigma_u_pct=0.6, lsb_gain_mean_pct=-0.05, lsb_gain_sigma_pct=0.25, offset_unit_mean_na=10.0,
    offset_unit_sigma_na=30.0, offset_octet_mean_na=-40.0, offset_octet_sigma_na=50.0,
    noise_unit_na=20.0, noise_octet_na=60.0, glitch_skew_ps=2.0,
)


def write_log(folder, figures, extra=""):
    lines = ["model tt sample 1"] + [f"{name} = {value}" for name, value in figures.items()]
    (folder / "command.log").write_text("\n".join(lines) + "\n" + extra)


def test_error_model_takes_the_printed_units(tmp_path):
    write_log(tmp_path, FIGURES)
    model = plot_model.error_model(plot_model.printed_figures(tmp_path))
    assert model.sigma_u == pytest.approx(0.006)
    assert model.lsb_gain_mean == pytest.approx(-0.0005)
    assert model.threshold_unit_mean_ua == pytest.approx(0.010)
    assert model.threshold_octet_mean_ua == pytest.approx(-0.040)
    assert model.threshold_octet_sigma_ua == pytest.approx(0.050)
    assert model.noise_unit_ua == pytest.approx(0.020)
    assert model.glitch_skew == pytest.approx(1e-4)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(plot_model.PlotError, match="missing"):
        plot_model.printed_figures(tmp_path)


def test_a_missing_figure_fails(tmp_path):
    write_log(tmp_path, {name: value for name, value in FIGURES.items() if name != "noise_octet_na"})
    with pytest.raises(plot_model.PlotError, match="noise_octet_na"):
        plot_model.printed_figures(tmp_path)


def test_a_garbled_figure_fails(tmp_path):
    write_log(tmp_path, FIGURES, "sigma_u_pct = 0.6x\n")
    with pytest.raises(plot_model.PlotError, match="not a number"):
        plot_model.printed_figures(tmp_path)
