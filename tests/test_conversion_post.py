import importlib.util
import pathlib

import pytest

HERE = pathlib.Path(__file__).resolve().parent
SPEC = importlib.util.spec_from_file_location("conversion", HERE.parent / "benches/post/conversion.py")
conversion = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(conversion)

PERIOD = 10e-9
RESET_START, SIGNAL_START = 5.805e-6, 6.525e-6
KNEE = SIGNAL_START + 256 * PERIOD


def log(codes, levels, delay=5, reset_at=16.4, signal_at=None, extra="", fine=2):
    """A run log as the deck and the logic print it, with crossings given in counts from each ramp's start."""
    lines = [f"knee_dly = {delay}", f"knee_fine = {fine}", f"reset_ramp_start = {RESET_START}", f"signal_ramp_start = {SIGNAL_START}",
             f"knee_start = {KNEE}"]
    for column, (code, level) in enumerate(zip(codes, levels)):
        depth = reset_at + level
        position = signal_at[column] if signal_at else depth if depth <= 256 else 256 + (depth - 256) / 4
        lines += [f"code_row2_col{column} = {code}", f"no_reset_row2_col{column} = 0", f"vin_mv_col{column} = {level}",
                  f"reset_edge_col{column} = {RESET_START + (reset_at + delay - 2) * PERIOD}",
                  f"signal_edge_col{column} = {SIGNAL_START + (position + delay - 2) * PERIOD}"]
    return "\n".join(lines) + "\n" + extra


def figures(text):
    return dict(conversion.figures(conversion.read_values(text)))


def test_straight_line_has_no_error():
    found = figures(log([50, 200, 300, 840], [50.0, 200.0, 300.0, 840.0]))
    assert found["columns_converted"] == 4
    assert found["endpoint_error_lsb"] == pytest.approx(0, abs=1e-9)


def test_error_keeps_its_sign_and_size():
    found = figures(log([50, 203, 300, 840], [50.0, 200.0, 300.0, 840.0]))
    assert found["endpoint_error_lsb"] == pytest.approx(3)
    found = figures(log([50, 200, 295, 840], [50.0, 200.0, 300.0, 840.0]))
    assert found["endpoint_error_lsb"] == pytest.approx(-5)


def test_worst_is_found_in_either_order():
    levels = [50.0, 200.0, 300.0, 840.0]
    assert figures(log([50, 203, 295, 840], levels))["endpoint_error_lsb"] == pytest.approx(-5)
    assert figures(log([50, 205, 297, 840], levels))["endpoint_error_lsb"] == pytest.approx(5)


def test_fit_uses_gain_not_a_fixed_scale():
    # Codes at half the input's LSB count are a straight line too; a level off by a factor of 2 is not.
    assert figures(log([25, 100, 150, 420], [50.0, 200.0, 300.0, 840.0]))["endpoint_error_lsb"] == pytest.approx(0, abs=1e-9)
    error = figures(log([50, 400, 300, 840], [50.0, 200.0, 300.0, 840.0]))["endpoint_error_lsb"]
    assert error == pytest.approx(200)


def test_edge_code_follows_the_knee():
    # A crossing 10 counts past the knee lies 256 + 40 deep; less the reset crossing at 16.4.
    found = figures(log([280, 0, 0, 0], [279.6, 1, 2, 3], signal_at=[266.0, 17.4, 18.4, 19.4]))
    assert found["edge_error_lsb_col0"] == pytest.approx(280 - (296 - 16.4))
    # Swapping the two edges changes the sign of the error
    swapped = figures(log([0, 0, 0, 0], [1, 2, 3, 4], reset_at=40.0, signal_at=[20.0, 20.0, 20.0, 20.0]))
    assert swapped["edge_error_lsb_col0"] == pytest.approx(0 - (20.0 - 40.0))


def test_edge_code_takes_knee_fine_past_the_knee_only():
    # knee_fine 0 reads a segment-2 bin 2 LSB below its middle: the edges' code moves with it.
    signal_at = [266.0, 17.4, 18.4, 19.4]
    centre = figures(log([280, 1, 2, 3], [279.6, 1, 2, 3], signal_at=signal_at))
    low = figures(log([278, 1, 2, 3], [279.6, 1, 2, 3], signal_at=signal_at, fine=0))
    assert low["edge_error_lsb_col0"] == pytest.approx(centre["edge_error_lsb_col0"])
    assert low["edge_error_lsb_col1"] == pytest.approx(centre["edge_error_lsb_col1"])
    high = figures(log([280, 1, 2, 3], [279.6, 1, 2, 3], signal_at=signal_at, fine=3))
    assert high["edge_error_lsb_col0"] == pytest.approx(280 - (296 - 16.4 + 1))


def test_missing_knee_fine_fails():
    text = "\n".join(line for line in log([50, 200, 300, 840], [50.0, 200.0, 300.0, 840.0]).splitlines()
                     if not line.startswith("knee_fine"))
    with pytest.raises(conversion.BadLog):
        figures(text)


def test_missing_crossing_or_flag_is_not_converted():
    text = log([50, 200, 300, 840], [50.0, 200.0, 300.0, 840.0]).replace("no_reset_row2_col1 = 0", "no_reset_row2_col1 = 1")
    found = figures(text)
    assert found["columns_converted"] == 3
    assert "endpoint_error_lsb" not in found
    text = "\n".join(line for line in log([50, 200, 300, 840], [50.0, 200.0, 300.0, 840.0]).splitlines()
                     if not line.startswith("signal_edge_col2"))
    assert figures(text)["columns_converted"] == 3


def test_full_scale_code_is_not_converted():
    assert figures(log([50, 200, 300, 1023], [50.0, 200.0, 300.0, 840.0]))["columns_converted"] == 3


def test_missing_input_fails():
    text = "\n".join(line for line in log([50, 200, 300, 840], [50.0, 200.0, 300.0, 840.0]).splitlines()
                     if not line.startswith("vin_mv_col3"))
    with pytest.raises(conversion.BadLog):
        figures(text)


def test_garbled_input_fails(tmp_path):
    text = log([50, 200, 300, 840], [50.0, 200.0, 300.0, 840.0]).replace("code_row2_col0 = 50", "code_row2_col0 = 5O")
    with pytest.raises(conversion.BadLog):
        figures(text)
    path = tmp_path / "run.log"
    path.write_text(text)
    assert conversion.main(["conversion.py", str(path)]) == 1
    assert conversion.main(["conversion.py", str(tmp_path / "absent.log")]) == 1


def test_conflicting_values_fail():
    text = log([50, 200, 300, 840], [50.0, 200.0, 300.0, 840.0], extra="code_row2_col0 = 51\n")
    with pytest.raises(conversion.BadLog):
        figures(text)
