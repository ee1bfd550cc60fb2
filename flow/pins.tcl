# inputs on the left, outputs on the right toward the level shifters
set_io_pin_constraint -direction input -region left:*
set_io_pin_constraint -direction output -region right:*
