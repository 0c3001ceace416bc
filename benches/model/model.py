import sys

import linearity
import runs

BENCH = "model"
BLOCKS = runs.ROOT / "benches/model_blocks.sp"

# The logic's lines follow its clock by a flip-flop's clock-to-output: sky130_fd_sc_hd__dfrtp_1 into 10 fF,
# 0.38 ns in OpenSTA on the kit's tt_025C_1v80 Liberty. (The conversion bench's d_cosim adds 5 ns, which
# model_agreement measures and gives the model there.)
LINE_DELAY_NS = 0.38
KNEE_DLY = 6


def knee_code(parameters, suffix):
    """Input in LSB at which the ramp's two lines meet: the signal ramp's depth there less VOFS - VRST."""
    upper = suffix.upper()
    lsb = parameters[f"SLOPE1_{upper}"] * 1e-3 * runs.PERIOD_NS
    counts = 256 + (parameters[f"KNEE_DELAY_{upper}"] - parameters[f"START_DELAY_{upper}"]) / runs.PERIOD_NS
    return counts - parameters[f"OFFSET_{upper}"] / lsb


def main():
    folder = runs.folder()
    blocks = runs.spice(BLOCKS, folder, "blocks")
    parameters = runs.model_parameters(blocks, LINE_DELAY_NS)
    rows = runs.model_rows(parameters, folder, "sweep", RANGE=0, KNEE_DLY=KNEE_DLY, SWEEP=1)
    rows.sort(key=lambda entry: entry["level"])
    lsb = parameters["SLOPE1_1V024"] * 1e-3 * runs.PERIOD_NS
    found = linearity.figures([entry["level"] / lsb for entry in rows], [entry["code"] for entry in rows])

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"knee_code_1v024 = {knee_code(parameters, '1v024'):.6g}")
    print(f"knee_code_0v512 = {knee_code(parameters, '0v512'):.6g}")
    print(f"ratio_1v024 = {parameters['SLOPE2_1V024'] / parameters['SLOPE1_1V024']:.6g}")
    print(f"ratio_0v512 = {parameters['SLOPE2_0V512'] / parameters['SLOPE1_0V512']:.6g}")
    for name, value in parameters.items():
        print(f"{name.lower()} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (runs.BadLog, runs.RunFailed, linearity.BadTransfer, OSError) as error:
        sys.exit(runs.fail(BENCH, error))
