import sys

import linearity
import runs

BENCH = "model"
BLOCKS = runs.ROOT / "benches/model_blocks.sp"

# The logic's lines follow its clock by a flip-flop's clock-to-output: sky130_fd_sc_hd__dfrtp_1 into 10 fF,
# 0.38 ns in OpenSTA on the kit's tt_025C_1v80 Liberty. (The conversion bench's d_cosim adds 1 ns, which
# model_agreement measures and gives the model there.)
LINE_DELAY_NS = 0.38

# Knee alignment as make knee prints it from the typical run (tt, nominal sample), kept at every corner and sample
KNEE_DLY = 5
KNEE_FINE = 0


def knee_code(parameters, suffix):
    """Input in LSB at which the ramp's two lines meet: the signal ramp's depth there less VOFS - VRST."""
    lsb = parameters[f"slope1_{suffix}"] * 1e-3 * runs.PERIOD_NS
    counts = 256 + (parameters[f"knee_delay_{suffix}"] - parameters[f"start_delay_{suffix}"]) / runs.PERIOD_NS
    return counts - parameters[f"offset_{suffix}"] / lsb


def comparator_fit(parameters, column):
    """A column's own delay a in ns and input offset b in mV, from d(s) = a + b / s through its two 1.024 V
    delays (slopes in V/us)."""
    first, second = parameters["slope1_1v024"], parameters["slope2_1v024"]
    offset = ((parameters[f"delay_seg1_col{column}"] - parameters[f"delay_seg2_col{column}"])
              / (1 / first - 1 / second))
    return parameters[f"delay_seg1_col{column}"] - offset / first, offset


def fitted_delay(parameters, column, slope):
    own, offset = comparator_fit(parameters, column)
    return own + offset / slope


def main():
    folder = runs.folder()
    blocks = runs.spice(BLOCKS, folder, "blocks")
    parameters = runs.model_parameters(blocks, LINE_DELAY_NS, float(runs.corner_parameters()["VLOGIC"]))
    sweep = runs.model_sweep(parameters, folder, "sweep", range=0, knee_dly=KNEE_DLY, knee_fine=KNEE_FINE,
                             sweep_step=linearity.COARSEST)
    lsb = parameters["slope1_1v024"] * 1e-3 * runs.PERIOD_NS
    found = linearity.figures({column: ([level / lsb for level in levels], codes)
                               for column, (levels, codes) in sweep.items()})

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"knee_code_1v024 = {knee_code(parameters, '1v024'):.6g}")
    print(f"knee_code_0v512 = {knee_code(parameters, '0v512'):.6g}")
    print(f"ratio_1v024 = {parameters['slope2_1v024'] / parameters['slope1_1v024']:.6g}")
    print(f"ratio_0v512 = {parameters['slope2_0v512'] / parameters['slope1_0v512']:.6g}")
    print(f"knee_dly = {KNEE_DLY}")
    print(f"knee_fine = {KNEE_FINE}")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    # The fit's delay at the 0.512 V reset ramp beside the delay measured there, for the record
    for column in range(runs.MEASURED):
        print(f"delay_reset_0v512_col{column}_ns = {runs.need(blocks, f'delay_reset_0v512_col{column}_ns'):.6g}")
        print(f"delay_reset_0v512_fit_col{column}_ns = "
              f"{fitted_delay(parameters, column, parameters['slope1_0v512']):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (runs.BadLog, runs.RunFailed, linearity.BadTransfer, OSError) as error:
        sys.exit(runs.fail(BENCH, error))
