# The placer's buffer removal would take out clock_buffer and hang the gates on CLK. The
# latches stay free, because hold repair must be able to buffer their inputs.
set_dont_touch [get_cells {clock_buffer done_inverter *gate* *driver *decoder}]
