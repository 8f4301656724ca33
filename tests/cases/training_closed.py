"""Training on rx_logic around the lane model with the eye of CTLE code 5 closed."""

import cocotb

from test_training import lane_model, train

CLOSED_CODE = 5


@cocotb.test()
async def training_on_rtl(dut):
    model = lane_model()
    model.close_eye(CLOSED_CODE)
    await train(dut, model)
