* The cells of bench load_loop
* chop_load, extracted by the project
* chop_load
.subckt chop_load A B
.ends chop_load
