import pytest

from benches.tone import open_circuit_peak


def test_available_power_of_the_source():
    # -30 dBm into a matched 50 ohm load is 10 mV peak, so 20 mV open circuit
    assert open_circuit_peak(-30) == pytest.approx(0.020, rel=1e-9)
    assert open_circuit_peak(-15) / open_circuit_peak(-30) == pytest.approx(10 ** 0.75, rel=1e-9)
