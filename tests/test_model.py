"""The behavioural model's equations (model/converter.py) on hand-made parameters (no simulation)."""
import numpy as np

from model import decks
from model.converter import Converter, Params, backend_code

TAPS = {j: 0.4 + 0.025 * j for j in range(9, 25)}


def params(**kw):
    w = decks.core_wiring(".")
    base = dict(corner="tt", seed=1, vdd=1.2, taps=TAPS, wiring=w,
                zc=np.array([TAPS[w[k][0]] - TAPS[w[k][2]] for k in range(1, 16)]), gain=np.full(15, 3.9),
                vos_latch_in=np.zeros(15), tau_in=100e-12, slopes=np.array([1e8, -1e8, 3e8, -3e8]),
                delays=np.full((15, 4), 300e-12), sigma_noise=np.zeros(15), tau_wake=8e-9, wake_err=np.zeros(15))
    base.update(kw)
    return Params(**base)


def test_wiring_is_the_ladder_plan():
    w = decks.core_wiring(".")
    assert all(w[k] == (8 + k, 9 + k, 24 - k) for k in range(1, 16))


def test_levels_are_the_ideal_ones_without_offsets():
    p = params()
    assert np.allclose(p.levels(), (np.arange(1, 16) - 8) * 0.05)


def test_levels_add_the_latch_offset():
    p = params(vos_latch_in=np.full(15, 0.006))
    assert np.allclose(p.levels() - (np.arange(1, 16) - 8) * 0.05, 0.006)


def test_backend_corrects_one_bubble_and_counts_ones():
    words = np.array([[1] * 5 + [0] + [1] * 2 + [0] * 7,   # bubble at 6: corrected to 8 ones
                      [1] * 3 + [0] * 12,
                      [0] * 15, [1] * 15])
    assert list(backend_code(words)) == [8, 3, 0, 15]


def test_dc_inputs_give_their_codes():
    c = Converter(params())
    t = 1e-6 + np.arange(16) * 4e-9
    for code in range(16):
        vd = (code - 7.5) * 0.05
        assert set(c.convert(lambda x, v=vd: np.full_like(x, v), t)) == {code}


def test_input_network_lags_a_ramp_by_tau_in():
    c = Converter(params())
    s = 1e8
    t = np.array([5e-9])
    assert abs(c.v_pin(lambda x: s * x, t)[0] - s * (t[0] - 100e-12)) < 1e-3 * s * 100e-12 + 1e-9


def test_delay_is_linear_in_slope_and_never_negative():
    d = np.zeros((15, 4))
    d[:, 0], d[:, 2] = 400e-12, 300e-12     # rising: 0.1 and 0.3 mV/ps
    d[:, 1], d[:, 3] = 380e-12, 320e-12     # falling
    c = Converter(params(delays=d))
    got = c.delay(0, np.array([2e8, -2e8, 0.0, 5e9]))
    assert np.allclose(got[:3], [350e-12, 350e-12, 450e-12])
    assert got[3] == 0.0


def test_ramp_levels_of_an_ideal_converter_sit_within_half_a_step():
    c = Converter(params())
    t_edges = 1e-9 + np.arange(200) * 4e-9
    lv = c.ramp_levels(-0.4, 0.4, t_edges[0], t_edges[-1], t_edges)
    step = 0.8 / 199
    # half a ramp step, plus the 300 ps delay at the ramp's slope (0.3 mV): the x-axis is the pins' Vd at the edge
    assert np.max(np.abs(lv - (np.arange(1, 16) - 8) * 0.05)) <= 0.5 * step + 300e-12 * 0.8 / (199 * 4e-9) + 1e-5


def test_sine_sndr_of_an_ideal_converter_is_the_quantiser_s():
    c = Converter(params())
    s = c.sine_sndr(4096, 1983, 250e6, 0.4 * 10 ** (-0.5 / 20))
    assert 24.5 < s < 26.0     # 4 bits at -0.5 dBFS: about 25.3 dB


def test_timestep_failure_runs_again_with_lower_ceilings(tmp_path, monkeypatch):
    """run_ngspice_retry: a run that stops on "Timestep too small" runs once more with the step ceilings x 0.8;
    any other failure is not retried (run_ngspice replaced by a stand-in that writes what ngspice would)."""
    from model import extract
    calls = []

    def fake(name, text, wd, who="model"):
        calls.append((name, text))
        (tmp_path / f"{name}.err").write_text("")
        if text == "ceiling 1.0":
            (tmp_path / f"{name}.log").write_text('doAnalyses: TRAN:  Timestep too small; time = 5.33199e-10, '
                                                  'timestep = 6.25e-23: trouble with node "xcb.cb"\n')
            raise extract.ExtractError("ngspice failed")
        (tmp_path / f"{name}.log").write_text("ok\n")
        return "ok"

    monkeypatch.setattr(extract, "run_ngspice", fake)
    monkeypatch.setattr(extract, "retries", [])
    assert extract.run_ngspice_retry("replica", lambda c: f"ceiling {c}", str(tmp_path)) == "ok"
    assert calls == [("replica", "ceiling 1.0"), ("replica_retry", f"ceiling {extract.RETRY_CEILING}")]
    assert extract.retries == ["replica"]


def test_other_failures_are_not_run_again(tmp_path, monkeypatch):
    import pytest
    from model import extract

    def fake(name, text, wd, who="model"):
        (tmp_path / f"{name}.err").write_text("Error: no such vector v(q1)\n")
        (tmp_path / f"{name}.log").write_text("")
        raise extract.ExtractError("ngspice failed")

    monkeypatch.setattr(extract, "run_ngspice", fake)
    with pytest.raises(extract.ExtractError):
        extract.run_ngspice_retry("core", lambda c: "deck", str(tmp_path))
