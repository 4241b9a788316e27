* The cells of bench chop
* chop_load, extracted by the project
* chop_load
.subckt chop_load A B
.ends chop_load
* bias
.subckt bias A B
.ends bias
