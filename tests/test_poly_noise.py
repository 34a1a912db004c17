import os
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from fleet_biquad import measure
from fleet_biquad.benches import noise
from fleet_biquad.ngspice import OutputError, read_table

CASES = Path(__file__).parent / "cases"
TEMPERATURES = (-40, 27, 85)


@pytest.fixture(scope="module")
def poly_run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    kit = os.environ.get("PDK_ROOT")
    if not kit or not (Path(kit) / "sky130A/libs.tech/combined/sky130.lib.spice").is_file():
        pytest.fail("PDK_ROOT does not hold the sky130A kit")
    folder = tmp_path_factory.mktemp("poly")
    (folder / "poly_resistor_noise.sp").write_text((CASES / "poly_resistor_noise.sp").read_text().replace("KIT/", kit + "/"))
    done = subprocess.run(["ngspice", "-b", "poly_resistor_noise.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    if done.returncode:
        pytest.fail(f"ngspice failed on poly_resistor_noise.sp: {done.stdout[-400:]}")
    return folder


def probe_table(path, density, ohm):
    path.write_text(f" frequency onoise_spectrum ohm\n 1e5 {density:.12e} {ohm}\n 1e6 {density:.12e} {ohm}\n")
    return path


def test_thermal_noise_of_one_kilohm():
    # 4kTR of 1 kohm at 27 C is 4.0714 nV/rtHz
    assert measure.thermal_noise_ratio(4.0714e-9, 1e3, 27) == pytest.approx(1, abs=1e-4)
    assert measure.thermal_noise_ratio(4.0714e-9, 4e3, 27) == pytest.approx(0.5, abs=1e-4)
    assert measure.thermal_noise_ratio(4.0714e-9, 1e3, 327.15) == pytest.approx(1 / numpy.sqrt(2), abs=1e-4)


def test_thermal_noise_needs_a_resistance_and_a_temperature():
    with pytest.raises(measure.MeasureError):
        measure.thermal_noise_ratio(4e-9, 0, 27)
    with pytest.raises(measure.MeasureError):
        measure.thermal_noise_ratio(4e-9, 1e3, -300)


@pytest.mark.parametrize("celsius", TEMPERATURES)
def test_kit_poly_resistor_gives_4ktr(poly_run, celsius):
    # the kit's res_high_po, as the sign-off header's models give it, at its operating-point value and the circuit's temperature
    assert noise.poly_noise_ratio(poly_run / f"probe{celsius}.txt", celsius) == pytest.approx(1, abs=0.02)


def test_kit_poly_resistor_follows_its_temperature_coefficient(poly_run):
    ohms = [read_table(poly_run / f"probe{celsius}.txt")["ohm"][0] for celsius in TEMPERATURES]
    assert 1000 < ohms[1] < 1060
    assert ohms[0] < ohms[1] < ohms[2]


def test_read_at_the_wrong_temperature_fails(poly_run):
    with pytest.raises(measure.MeasureError, match="4kTR"):
        noise.poly_noise_ratio(poly_run / "probe85.txt", -40)


def test_noiseless_or_doubled_resistor_fails(tmp_path):
    ohm = 1028.69
    right = numpy.sqrt(4 * measure.BOLTZMANN * 300.15 * ohm)
    assert noise.poly_noise_ratio(probe_table(tmp_path / "right.txt", right, ohm), 27) == pytest.approx(1, abs=1e-6)
    for share in (0, numpy.sqrt(2), 1 / numpy.sqrt(2)):
        with pytest.raises(measure.MeasureError, match="4kTR"):
            noise.poly_noise_ratio(probe_table(tmp_path / "wrong.txt", share * right, ohm), 27)


def test_missing_or_garbled_probe_fails(tmp_path):
    with pytest.raises(OutputError, match="no such file"):
        noise.poly_noise_ratio(tmp_path / "absent.txt", 27)
    (tmp_path / "garbled.txt").write_text(" frequency onoise_spectrum ohm\n 1e5 4.1e-9 1028\n 1e6 4.1e-9\n")
    with pytest.raises(OutputError):
        noise.poly_noise_ratio(tmp_path / "garbled.txt", 27)
