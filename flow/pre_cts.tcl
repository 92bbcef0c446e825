# ZARIN-RATIO clock nets

# Keep the tree builder off every clock net. Each net has a few dozen sinks at
# most, and most run at the ring rate for the whole window, where buffers
# would draw more than the logic they clock.
set_cts_config -skip_nets [get_nets *]
