import math

import numpy as np
import pytest

from olari import plots

FREQUENCY = np.logspace(-1, 9, 201)


def one_pole_loop(unity_hz):
    """An integrator loop, -20 dB a decade and -90 degrees, through 0 dB at unity_hz."""
    gain = 20 * np.log10(unity_hz / FREQUENCY)
    return gain, np.full_like(FREQUENCY, -90.0)


def write_ota(path, unity_hz=1e6):
    gain, phase = one_pole_loop(unity_hz)
    rows = "".join(f" {f:.8e} {g:.8e} {p:.8e} {g + 10:.8e}\n" for f, g, p in zip(FREQUENCY, gain, phase))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(" frequency loop_gain loop_phase ota_gain\n" + rows)


def write_dac(path, lsb):
    currents = (31.5 - np.arange(64)) * lsb
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("# code current\n" + "".join(f"{code} {current:.10g}\n" for code, current in enumerate(currents)))


def runs(folder, bench, name, writer, **values):
    for corner in plots.CORNERS:
        writer(folder / "spec" / bench / corner / name, **values)


@pytest.mark.parametrize("unity_hz", [3e5, 2e6])
def test_crossover_of_a_known_loop(unity_hz):
    gain, _ = one_pole_loop(unity_hz)
    assert plots.crossover(FREQUENCY, gain) == pytest.approx(unity_hz, rel=1e-3)


def test_crossover_takes_the_last_fall_through_zero():
    gain = np.where(FREQUENCY < 10, -5.0, 20 * np.log10(1e6 / FREQUENCY))
    assert plots.crossover(FREQUENCY, gain) == pytest.approx(1e6, rel=1e-3)


def test_loop_that_never_falls_through_zero_fails():
    with pytest.raises(plots.PlotError, match="0 dB"):
        plots.crossover(FREQUENCY, np.full_like(FREQUENCY, 10.0))


def test_read_table(tmp_path):
    path = tmp_path / "ota_loop.txt"
    write_ota(path, 1e6)
    table = plots.read_table(path, plots.OTA_COLUMNS)
    assert table["loop_gain"][0] == pytest.approx(20 * math.log10(1e7))
    assert table["ota_gain"][0] == pytest.approx(table["loop_gain"][0] + 10)


def test_plots_are_written_small(tmp_path):
    runs(tmp_path, "ota", "ota_loop.txt", write_ota)
    runs(tmp_path, "dac", "dac_sweep.txt", write_dac, lsb=1.1e-9)
    for plot in ("ota", "dac"):
        output = tmp_path / f"{plot}.png"
        plots.main([plot, str(tmp_path), str(output), "--caption", "a command"])
        assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert output.stat().st_size < 80_000


def test_missing_corner_fails(tmp_path):
    runs(tmp_path, "ota", "ota_loop.txt", write_ota)
    (tmp_path / "spec" / "ota" / "slow" / "ota_loop.txt").unlink()
    with pytest.raises(SystemExit, match="missing run output: .*slow"):
        plots.main(["ota", str(tmp_path), str(tmp_path / "ota.png"), "--caption", "a command"])
    assert not (tmp_path / "ota.png").exists()


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "ota_loop.txt"
    write_ota(path)
    path.write_text(path.read_text().replace("frequency", "freq"))
    with pytest.raises(plots.PlotError, match="header"):
        plots.read_table(path, plots.OTA_COLUMNS)
    write_ota(path)
    path.write_text(path.read_text()[:400] + " nan\n")
    with pytest.raises(plots.PlotError):
        plots.read_table(path, plots.OTA_COLUMNS)


def test_truncated_dac_sweep_fails(tmp_path):
    runs(tmp_path, "dac", "dac_sweep.txt", write_dac, lsb=1.1e-9)
    path = tmp_path / "spec" / "dac" / "fast" / "dac_sweep.txt"
    path.write_text("\n".join(path.read_text().split("\n")[:30]))
    with pytest.raises(SystemExit, match="codes must run"):
        plots.main(["dac", str(tmp_path), str(tmp_path / "dac.png"), "--caption", "a command"])


def write_model_table(path, residuals, tsub=(0.0, 35.0, 70.0)):
    rows = [f"0,{t},{pixel},0.5,31,{residual:.4f},0.6,0" for t in tsub for pixel, residual in enumerate(residuals)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("set,tsub_c,pixel,error_na,code,residual_mv,applied_na,limit\n" + "\n".join(rows) + "\n")


def test_read_rows(tmp_path):
    path = tmp_path / "model-tsub-tt.csv"
    write_model_table(path, [-12.5, 3.0])
    table = plots.read_rows(path)
    assert list(table["residual_mv"]) == [-12.5, 3.0] * 3
    assert list(table["tsub_c"][:3]) == [0.0, 0.0, 35.0]


def test_model_plots_are_written_small(tmp_path):
    for corner in plots.CORNERS:
        write_model_table(tmp_path / f"model-tsub-{corner}.csv", [-12.5, 3.0, 38.0])
        write_model_table(tmp_path / f"model-random-{corner}.csv", np.linspace(-60, 20, 50), tsub=(27.0,))
    for plot in ("tsub", "histogram"):
        output = tmp_path / f"{plot}.png"
        plots.main([plot, str(tmp_path), str(output), "--caption", "a command"])
        assert output.stat().st_size < 80_000


def test_missing_or_garbled_model_table_fails(tmp_path):
    for corner in ("tt", "slow"):
        write_model_table(tmp_path / f"model-tsub-{corner}.csv", [1.0, 2.0])
    with pytest.raises(SystemExit, match="missing run output: .*model-tsub-fast.csv"):
        plots.main(["tsub", str(tmp_path), str(tmp_path / "tsub.png"), "--caption", "a command"])
    path = tmp_path / "model-tsub-tt.csv"
    path.write_text(path.read_text().replace("residual_mv", "residual"))
    with pytest.raises(plots.PlotError, match="columns"):
        plots.read_rows(path)
    write_model_table(path, [1.0, 2.0])
    path.write_text(path.read_text() + "0,70.0,2,0.5,31\n")
    with pytest.raises(plots.PlotError, match="not numbers"):
        plots.read_rows(path)


def write_hold_table(path, worst_by_track, tsub=(0.0, 27.0, 70.0)):
    """Two pixels a temperature, the second one at the worst residual, with the sign alternating."""
    rows = []
    for track, worst in worst_by_track.items():
        for t, value in zip(tsub, worst):
            rows += [f"{track},0,0,{t},0,1.0,31,{value / 2:.4f},1.0", f"{track},1,3,{t},1,-2.0,33,{-value:.4f},-2.0"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("track,random,set,tsub_c,pixel,error_na,code,residual_mv,applied_na\n" + "\n".join(rows) + "\n")


def test_hold_worst_by_temperature(tmp_path):
    path = tmp_path / "hold-tt.csv"
    write_hold_table(path, {0: [60.0, 14.0, 75.0], 1: [22.0, 14.0, 25.0]})
    worst = plots.hold_worst(plots.read_rows(path, plots.HOLD_COLUMNS))
    assert list(worst[0][0]) == [0.0, 27.0, 70.0]
    assert list(worst[0][1]) == [60.0, 14.0, 75.0] and list(worst[1][1]) == [22.0, 14.0, 25.0]


def test_hold_plot_is_written_small(tmp_path):
    for corner in plots.CORNERS:
        write_hold_table(tmp_path / f"hold-{corner}.csv", {0: [60.0, 14.0, 75.0], 1: [22.0, 14.0, 25.0]},
                         tsub=tuple(range(0, 71, 5)))
    output = tmp_path / "hold.png"
    plots.main(["hold", str(tmp_path), str(output), "--caption", "a command"])
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert output.stat().st_size < 60_000


def test_missing_or_garbled_hold_table_fails(tmp_path):
    for corner in ("tt", "fast"):
        write_hold_table(tmp_path / f"hold-{corner}.csv", {0: [60.0, 14.0, 75.0], 1: [22.0, 14.0, 25.0]})
    with pytest.raises(SystemExit, match="missing run output: .*hold-slow.csv"):
        plots.main(["hold", str(tmp_path), str(tmp_path / "hold.png"), "--caption", "a command"])
    assert not (tmp_path / "hold.png").exists()
    path = tmp_path / "hold-tt.csv"
    write_hold_table(path, {0: [60.0, 14.0, 75.0]})
    with pytest.raises(plots.PlotError, match="track 1"):
        plots.hold_worst(plots.read_rows(path, plots.HOLD_COLUMNS))
    write_hold_table(path, {0: [60.0, 14.0, 75.0], 2: [1.0, 1.0, 1.0]})
    with pytest.raises(plots.PlotError, match="0 or 1"):
        plots.hold_worst(plots.read_rows(path, plots.HOLD_COLUMNS))
    path.write_text(path.read_text().replace("tsub_c", "die"))
    with pytest.raises(plots.PlotError, match="columns"):
        plots.read_rows(path, plots.HOLD_COLUMNS)
