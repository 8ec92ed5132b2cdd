import math
import os
import struct
import subprocess
import sys
from pathlib import Path

import pytest

from test_post import startup_waves
from test_records import WORST, band_rows, s11_text

ROOT = Path(__file__).resolve().parents[1]
PLOTS = ROOT / "doc" / "plots"
CASES = Path(__file__).parent / "cases"
CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold")


def plot(script, *arguments):
    return subprocess.run([sys.executable, str(PLOTS / script), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT, env=dict(os.environ))


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def assert_small_png(path):
    assert png_size(path) == (640, 400)
    assert path.stat().st_size < 100 * 1024


# start-up

def startup_folder(path, vdd=1.2):
    startup_waves(path, 0.3, 20e-9, vdd=vdd)
    (path / "run.sp").write_text(f"* run at tt, {vdd} V, 27 C\n.param vdd={vdd}\n")
    return path


def test_startup_plot(tmp_path):
    folder = startup_folder(tmp_path)
    result = plot("startup.py", folder, tmp_path / "startup.png")
    assert result.returncode == 0, result.stderr
    assert_small_png(tmp_path / "startup.png")
    settle = float(result.stdout.split("settle: ")[1].split()[0])
    assert 14.7 < settle < 15.4


def test_startup_plot_without_deck_fails(tmp_path):
    startup_waves(tmp_path, 0.3, 20e-9)
    result = plot("startup.py", tmp_path, tmp_path / "startup.png")
    assert result.returncode == 1
    assert "run.sp: cannot read" in result.stderr
    assert not (tmp_path / "startup.png").exists()


def test_startup_plot_without_waves_fails(tmp_path):
    (tmp_path / "run.sp").write_text(".param vdd=1.2\n")
    result = plot("startup.py", tmp_path, tmp_path / "startup.png")
    assert result.returncode == 1
    assert "startup.txt: cannot read" in result.stderr


# records

def test_s11_plot(tmp_path):
    rows = []
    for corner, picked in zip(CORNERS, (4, 6, 6, 2)):
        rows += band_rows(corner, picked, WORST)
    source = tmp_path / "s11_band.csv"
    source.write_text(s11_text(rows))
    result = plot("s11.py", source, tmp_path / "s11.png")
    assert result.returncode == 0, result.stderr
    assert_small_png(tmp_path / "s11.png")
    assert "slow_hot: code 6, band-worst S11 -19.00 dB at code 4, -21.00 dB at code 6" in result.stdout
    assert "fast_cold: code 2, band-worst S11 -19.00 dB at code 4, -17.00 dB at code 2" in result.stdout


def test_s11_plot_needs_every_corner(tmp_path):
    source = tmp_path / "s11_band.csv"
    source.write_text(s11_text(band_rows("typ", 4, WORST)))
    result = plot("s11.py", source, tmp_path / "s11.png")
    assert result.returncode == 1
    assert "no S11 at slow_hot, slow_cold, fast_cold" in result.stderr
    assert not (tmp_path / "s11.png").exists()


def test_loss_plot(tmp_path):
    result = plot("loss.py", CASES / "records_band_loss_good.csv", tmp_path / "loss.png")
    assert result.returncode == 0, result.stderr
    assert_small_png(tmp_path / "loss.png")
    assert "typ code 4: 4 points, worst 12.50 dB at 3.1680 GHz" in result.stdout
    assert "slow_hot code 6: 4 points, worst 11.00 dB at 3.6960 GHz" in result.stdout


def test_band_group_loss_plot(tmp_path):
    result = plot("band_group_loss.py", CASES / "records_band_group_loss_good.csv",
                  tmp_path / "band_group_loss.png")
    assert result.returncode == 0, result.stderr
    assert_small_png(tmp_path / "band_group_loss.png")
    assert ("typ code 4 band #3: 8 points, best 9.96 dB at 4.4220 GHz, "
            "worst 12.50 dB at 4.7520 GHz") in result.stdout
    assert "slow_hot code 6 band #1: 8 points" in result.stdout


def test_compression_plot(tmp_path):
    result = plot("compression.py", CASES / "records_compression_good.csv",
                  tmp_path / "compression.png")
    assert result.returncode == 0, result.stderr
    assert_small_png(tmp_path / "compression.png")
    assert "slow_cold code 0: input P1dB 4.50 dBm" in result.stdout


@pytest.mark.parametrize("script", ["s11.py", "loss.py", "band_group_loss.py",
                                    "compression.py"])
def test_missing_record_fails(tmp_path, script):
    result = plot(script, tmp_path / "absent.csv", tmp_path / "out.png")
    assert result.returncode == 1
    assert "absent.csv: cannot read" in result.stderr
    assert not (tmp_path / "out.png").exists()


@pytest.mark.parametrize("script", ["s11.py", "loss.py", "band_group_loss.py",
                                    "compression.py"])
def test_garbled_record_fails(tmp_path, script):
    result = plot(script, CASES / "records_s11_garbled.csv", tmp_path / "out.png")
    assert result.returncode == 1
    assert "error:" in result.stderr


# I/Q pair

def iq_records(tmp_path, samples=30):
    from dayring import recordtables
    from test_recordtables import IQ_LOG, iq_run

    base = tmp_path / "records"
    for corner, irr in zip(CORNERS, ("99.80", "75.10", "80.00", "90.00")):
        iq_run(base, "iq_corners", "iq", corner, IQ_LOG.replace("37.65", irr))
    for number in range(samples + 1):
        name = "typ" if number == 0 else f"typ_sample_{number}"
        phase = 2.0 * math.sin(number)
        text = (IQ_LOG.replace("1.500", f"{phase:.3f}")
                .replace("37.65", f"{max(25.0, 31.63 + 20 * math.log10(3 / max(abs(phase), 0.01))):.2f}"))
        iq_run(base, "iq_mismatch", "iq", name, text)
    iq_run(base, "iq_shared", "iq_shared", "typ", "s11_node_db = -8.9\n" + IQ_LOG)
    recordtables.tables(base, tmp_path, "python3 -m dayring.recordtables tables", pair=True)
    return tmp_path / "iq_corners.csv", tmp_path / "iq_mismatch.csv"


def test_iq_plot(tmp_path):
    corners, mismatch = iq_records(tmp_path)
    result = plot("iq.py", corners, mismatch, tmp_path / "iq.png")
    assert result.returncode == 0, result.stderr
    assert_small_png(tmp_path / "iq.png")
    assert "corners: typ 99.80 dB, slow_hot 75.10 dB" in result.stdout
    assert "30 samples: lowest" in result.stdout


def test_iq_plot_with_too_few_samples_fails(tmp_path):
    corners, mismatch = iq_records(tmp_path, samples=5)
    result = plot("iq.py", corners, mismatch, tmp_path / "iq.png")
    assert result.returncode == 1
    assert "5 samples, at least 8 expected" in result.stderr
    assert not (tmp_path / "iq.png").exists()


def test_iq_plot_without_a_corner_fails(tmp_path):
    corners, mismatch = iq_records(tmp_path)
    text = "\n".join(line for line in corners.read_text().splitlines()
                     if not line.startswith("slow_cold"))
    corners.write_text(text + "\n")
    result = plot("iq.py", corners, mismatch, tmp_path / "iq.png")
    assert result.returncode == 1
    assert "no row at slow_cold" in result.stderr


# I/Q down-converter

def iqrx_records(tmp_path, samples=30):
    from dayring import recordtables
    from test_recordtables import iqrx_runs

    base = tmp_path / "records"
    corner_irr = {("typ", 1): "54.61", ("slow_hot", 3): "31.20", ("fast_cold", 2): "60.00"}
    phases = [f"{3.0 * math.sin(number):.3f}" for number in range(samples + 1)]
    sample_irr = [f"{max(25.0, 31.63 + 20 * math.log10(3 / max(abs(float(phase)), 0.01))):.2f}"
                  for phase in phases]
    iqrx_runs(base, samples, corner_irr, sample_irr, phases)
    recordtables.tables(base, tmp_path, "python3 -m dayring.recordtables tables", iqrx=True)
    return tmp_path / "iqrx_corners.csv", tmp_path / "iqrx_mismatch.csv"


def test_iqrx_plot(tmp_path):
    corners, mismatch = iqrx_records(tmp_path)
    result = plot("iqrx.py", corners, mismatch, tmp_path / "iqrx.png")
    assert result.returncode == 0, result.stderr
    assert_small_png(tmp_path / "iqrx.png")
    assert "band #1: typ 54.61 dB, slow_hot 78.02 dB" in result.stdout
    assert "band #3: typ 78.02 dB, slow_hot 31.20 dB" in result.stdout
    assert "30 samples in band #3: lowest" in result.stdout


def test_iqrx_plot_with_too_few_samples_fails(tmp_path):
    corners, mismatch = iqrx_records(tmp_path, samples=5)
    result = plot("iqrx.py", corners, mismatch, tmp_path / "iqrx.png")
    assert result.returncode == 1
    assert "5 samples, at least 8 expected" in result.stderr
    assert not (tmp_path / "iqrx.png").exists()


def test_iqrx_plot_without_a_band_fails(tmp_path):
    corners, mismatch = iqrx_records(tmp_path)
    text = "\n".join(line for line in corners.read_text().splitlines()
                     if not line.startswith("slow_cold,2,"))
    corners.write_text(text + "\n")
    result = plot("iqrx.py", corners, mismatch, tmp_path / "iqrx.png")
    assert result.returncode == 1
    assert "no row at slow_cold in band #2" in result.stderr


def test_iqrx_plot_of_samples_in_another_band_fails(tmp_path):
    corners, mismatch = iqrx_records(tmp_path)
    mismatch.write_text(mismatch.read_text().replace("typ,7,3,", "typ,7,1,"))
    result = plot("iqrx.py", corners, mismatch, tmp_path / "iqrx.png")
    assert result.returncode == 1
    assert "samples in band #1, the record is of band #3" in result.stderr


def test_iqrx_plot_with_a_garbled_value_fails(tmp_path):
    corners, mismatch = iqrx_records(tmp_path)
    lines = mismatch.read_text().splitlines()
    fields = lines[-1].split(",")
    fields[3] = "n/a"
    lines[-1] = ",".join(fields)
    mismatch.write_text("\n".join(lines) + "\n")
    result = plot("iqrx.py", corners, mismatch, tmp_path / "iqrx.png")
    assert result.returncode == 1
    assert "irr_db 'n/a' is not a number" in result.stderr


@pytest.mark.parametrize("absent", ["corners", "mismatch"])
def test_iqrx_plot_without_a_record_fails(tmp_path, absent):
    corners, mismatch = iqrx_records(tmp_path)
    {"corners": corners, "mismatch": mismatch}[absent].unlink()
    result = plot("iqrx.py", corners, mismatch, tmp_path / "iqrx.png")
    assert result.returncode == 1
    assert "cannot read" in result.stderr
