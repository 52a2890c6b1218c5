# column ports: in from above, out below
set_io_pin_constraint -direction input -region top:*
set_io_pin_constraint -direction output -region bottom:*
