.subckt chop_load OP ON
.ends chop_load
