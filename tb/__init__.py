"""cocotb testbench of the logic (rx_logic) against the model of the lane."""
