import struct

import numpy as np
import pytest

from measure.records import RecordError
from scripts.datasheet_plots import (CLOCKS, MACRO_VECTORS, draw_open_loop, draw_spectrum, draw_sweep, draw_wake_up,
                                     main, read_bits, read_loops, read_macro, read_sweep, read_sweeps, spectrum)
from tests.ideal_loop import bitstream

RC = 10e6 * 10e-6


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def write_loop(path, dc_gain=1e4, columns=3):
    frequency = np.logspace(0, 9, 181)
    s = 2j * np.pi * frequency
    gain = dc_gain / ((1 + s / (2 * np.pi * 2.5e3)) * (1 + s / (2 * np.pi * 40e6)))
    closed = gain / (1 + gain / (1 + s * RC))
    rows = np.column_stack([frequency, closed.real, closed.imag, np.zeros(181)][:columns])
    np.savetxt(path, rows)
    return path


def write_bits(path, bits):
    path.write_text("".join(f"{bit}\n" for bit in bits))
    return path


def ideal_bits():
    n = np.arange(CLOCKS + 2048)
    return bitstream(0.375 * np.sin(2 * np.pi * 29 * n / CLOCKS))[-CLOCKS:]


def write_sweep(path, offset=0.0):
    levels = np.arange(-60, 1, 10)
    path.write_text("level_dbfs,sndr_db\n" + "".join(f"{level},{level + 84 + offset}\n" for level in levels))
    return path


def write_macro(path, vectors=len(MACRO_VECTORS)):
    time = np.linspace(0, 15e-6, 301)
    after = np.clip(time - 1e-6, 0, None)
    waves = {
        "v(ready)": np.where(time > 13.5e-6, 1.2, 0.0),
        "v(vcm)": np.full_like(time, 1.5),
        "v(xdut.xcore.ib1)": 0.85 * (1 - np.exp(-after / 0.3e-6)),
        "v(xdut.xcore.v1)": 1.5 + 0.2 * np.exp(-after / 0.4e-6),
    }
    columns = [waves.get(name, np.zeros_like(time)) for name in MACRO_VECTORS][:vectors]
    np.savetxt(path, np.column_stack([part for wave in columns for part in (time, wave)]))
    return path


def test_open_loop_plot(tmp_path):
    loops = [(corner, write_loop(tmp_path / f"{corner}.txt", gain)) for corner, gain in (("tt", 1e4), ("ss_hot", 8e3))]
    png = tmp_path / "ota1_open_loop.png"
    caption = draw_open_loop(read_loops(loops), png)
    assert png_size(png) == (640, 400)
    assert caption.startswith(f"{png}: ")
    assert all(str(path) in caption for _, path in loops)


def test_spectrum_plot_reads_tone_at_its_level(tmp_path):
    path = write_bits(tmp_path / "bits.txt", ideal_bits())
    record = read_bits(path)
    frequency, dbfs = spectrum(record)
    assert frequency[0] == pytest.approx(2.56e6 / CLOCKS)
    assert np.max(dbfs) == pytest.approx(-6.02, abs=0.05)
    png = tmp_path / "model_spectrum.png"
    caption = draw_spectrum(record, path, "tt", 84.3, png)
    assert png_size(png) == (640, 400)
    assert str(path) in caption and " tt," in caption


def test_sweep_plot(tmp_path):
    sweeps = [("tt", write_sweep(tmp_path / "tt.csv")), ("ss_hot", write_sweep(tmp_path / "ss_hot.csv", -2))]
    png = tmp_path / "sndr_level.png"
    caption = draw_sweep(read_sweeps(sweeps), 84.0, png)
    assert png_size(png) == (640, 400)
    assert all(f"{corner} from {path}" in caption for corner, path in sweeps)


def test_wake_up_plot(tmp_path):
    path = write_macro(tmp_path / "macro.txt")
    png = tmp_path / "wake_up.png"
    caption = draw_wake_up(read_macro(path, 1.0), path, 1.0, "ss_hot", png)
    assert png_size(png) == (640, 400)
    assert str(path) in caption and "ss_hot" in caption


def test_missing_files_raise(tmp_path):
    missing = tmp_path / "missing.txt"
    with pytest.raises(RecordError):
        read_loops([("tt", missing)])
    with pytest.raises(RecordError):
        read_bits(missing)
    with pytest.raises(RecordError):
        read_sweep(missing)
    with pytest.raises(RecordError):
        read_macro(missing, 1.0)


def test_wrong_column_counts_raise(tmp_path):
    with pytest.raises(RecordError, match="columns"):
        read_macro(write_macro(tmp_path / "macro.txt", vectors=7), 1.0)
    with pytest.raises(RecordError, match="columns"):
        read_loops([("tt", write_loop(tmp_path / "loop.txt", columns=4))])
    path = tmp_path / "sweep.csv"
    path.write_text("level_dbfs,sndr_db\n-6,80\n-12,74,1\n")
    with pytest.raises(RecordError):
        read_sweep(path)


def test_bad_bitstreams_raise(tmp_path):
    bits = ideal_bits()
    bits[100] = 2
    with pytest.raises(RecordError, match="bit 0 or 1"):
        read_bits(write_bits(tmp_path / "two.txt", bits))
    with pytest.raises(RecordError, match="expected"):
        read_bits(write_bits(tmp_path / "short.txt", ideal_bits()[:-1]))


def test_other_garbled_inputs_raise(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("level,sndr\n-6,80\n-12,74\n")
    with pytest.raises(RecordError, match="first line"):
        read_sweep(path)
    macro = write_macro(tmp_path / "macro.txt")
    with pytest.raises(RecordError, match="outside"):
        read_macro(macro, 20.0)
    rows = np.loadtxt(macro)
    rows[5, 4] += 1e-9
    np.savetxt(macro, rows)
    with pytest.raises(RecordError, match="time columns"):
        read_macro(macro, 1.0)


def test_one_bad_input_draws_nothing(tmp_path, capsys):
    good = write_sweep(tmp_path / "tt.csv")
    loop = write_loop(tmp_path / "loop.txt")
    status = main(["--out", str(tmp_path / "out"), "--loop", f"tt={loop}", "--sweep", f"tt={good}",
                   "--macro", str(tmp_path / "missing.txt"), "--pd-fall-us", "1", "--corner", "tt"])
    assert status == 1
    assert "missing.txt" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_command_line_prints_captions(tmp_path, capsys):
    loop = write_loop(tmp_path / "loop.txt")
    assert main(["--out", str(tmp_path), "--loop", f"tt={loop}"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"{tmp_path / 'ota1_open_loop.png'}: ")


@pytest.mark.parametrize("argv", [[], ["--bits", "bits.txt"], ["--macro", "macro.txt", "--corner", "tt"],
                                  ["--loop", "tt"], ["--loop", "tt=a", "--loop", "tt=b"]])
def test_incomplete_command_lines_fail(argv):
    with pytest.raises(SystemExit) as stop:
        main(argv)
    assert stop.value.code != 0
