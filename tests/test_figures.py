import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("figures", ROOT / "doc" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


CORNERS = figures.corner_names(ROOT)


def write_logs(root, bench, text):
    pattern = figures.SOURCES[bench][0]
    for corner in CORNERS:
        path = root / pattern.format(corner=corner)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def full_logs(root):
    for bench, names in figures.TABLES.items():
        write_logs(root, bench, "\n".join(f"{name} = 1.5" for name in names) + "\n")


def test_reads_echo_and_meas_lines():
    text = "Note: x\nvref_min = 1.222\ngate_stable_v       =  7.1e-01\n"
    found = figures.read_figures(text, ["vref_min", "gate_stable_v"], "log")
    assert found == {"vref_min": 1.222, "gate_stable_v": 0.71}


def test_missing_figure_fails():
    with pytest.raises(figures.FigureError, match="no figure tc_ppm"):
        figures.read_figures("vref_min = 1.2\n", ["vref_min", "tc_ppm"], "log")


def test_garbled_figure_fails():
    with pytest.raises(figures.FigureError, match="unreadable"):
        figures.read_figures("tc_ppm = 2x5\n", ["tc_ppm"], "log")


def with_configuration(root):
    for name in ("bandgap.toml", "bandgap.limits.toml"):
        (root / "signoff").mkdir(exist_ok=True)
        (root / "signoff" / name).write_text((ROOT / "signoff" / name).read_text())


def test_corners_are_the_twelve_of_the_configuration():
    assert CORNERS[:5] == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert len(CORNERS) == 12 and "ss_hot_1v62" in CORNERS


def test_missing_log_fails(tmp_path):
    with_configuration(tmp_path)
    full_logs(tmp_path)
    (tmp_path / figures.SOURCES["gate"][0].format(corner="ff_hot_1v62")).unlink()
    with pytest.raises(figures.FigureError, match="no log"):
        figures.collect(tmp_path)


def test_missing_configuration_fails(tmp_path):
    full_logs(tmp_path)
    with pytest.raises(figures.FigureError):
        figures.collect(tmp_path)


def test_table_names_the_run(tmp_path):
    with_configuration(tmp_path)
    full_logs(tmp_path)
    text = figures.rst(figures.collect(tmp_path), "abc1234")
    assert "from signoff run on the schematic of abc1234" in text
    assert text.count("     - 1.5") == 12 * sum(len(names) for names in figures.TABLES.values())
