# The sequencer drives its registers through its own clock buffer. remove_buffers before global placement would
# otherwise take it out and leave the tree to start from the pin.
set_dont_touch [get_cells clock_buffer]
