import pytest

from satbalun import bench


def test_run_folder_from_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.run_folder() == tmp_path


def test_run_folder_from_argument(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr("sys.argv", ["ac.py", str(tmp_path)])
    assert bench.run_folder() == tmp_path


def test_run_folder_missing(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr("sys.argv", ["ac.py"])
    with pytest.raises(SystemExit):
        bench.run_folder()


def test_run_folder_not_a_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "gone"))
    with pytest.raises(SystemExit):
        bench.run_folder()


@pytest.mark.parametrize("celsius, kelvin", [("27", 300.15), ("0", 273.15), ("85", 358.15)])
def test_temperature(monkeypatch, celsius, kelvin):
    monkeypatch.setenv("SIGNOFF_TEMP", celsius)
    assert bench.temperature_kelvin() == pytest.approx(kelvin)


def test_temperature_missing(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(SystemExit):
        bench.temperature_kelvin()


@pytest.mark.parametrize("text, volts", [("1.2", 1.2), ("1.08", 1.08), ("1.32", 1.32)])
def test_supply(monkeypatch, text, volts):
    monkeypatch.setenv("SIGNOFF_VDD", text)
    assert bench.supply_volts() == volts


def test_supply_missing_or_garbled(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit):
        bench.supply_volts()
    monkeypatch.setenv("SIGNOFF_VDD", "1.2 V")
    with pytest.raises(ValueError):
        bench.supply_volts()
