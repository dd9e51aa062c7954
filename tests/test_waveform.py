import numpy as np
import pytest

from livtri.waveform import WaveformError, read_columns

HEADER = " time              v(pd)             v(vcmt)          \n"


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_columns_by_name(tmp_path):
    path = write(tmp_path, HEADER + " 0.0e+00  1.2e+00  0.0e+00 \n 1.0e-09  0.0e+00  6.5e-01 \n 2.0e-09  0.0e+00  6.4e-01 \n")
    found = read_columns(path, ["v(vcmt)", "v(pd)"])
    assert np.allclose(found["time"], [0, 1e-9, 2e-9])
    assert np.allclose(found["v(vcmt)"], [0, 0.65, 0.64])
    assert np.allclose(found["v(pd)"], [1.2, 0, 0])


def test_missing_column_fails(tmp_path):
    path = write(tmp_path, HEADER + " 0 1 2 \n 1 2 3 \n")
    with pytest.raises(WaveformError, match="nbias"):
        read_columns(path, ["v(nbias)"])


@pytest.mark.parametrize("body", [
    "",
    " 0 1.2 0 \n 1e-9 x 0.6 \n",
    " 0 1.2 0 \n 1e-9 0.6 \n",
    " 0 1.2 0 \n",
    " 0 1.2 0 \n 0 1.2 nan \n",
    " 1e-9 1.2 0 \n 0 1.2 0 \n",
])
def test_garbled_file_fails(tmp_path, body):
    path = write(tmp_path, HEADER + body)
    with pytest.raises(WaveformError):
        read_columns(path, ["v(pd)"])


def test_empty_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_columns(write(tmp_path, ""), [])
